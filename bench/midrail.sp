barmeta comparator, deadline and detector with clkc at mid-rail during the supply ramp
* Run by hand with signoff sim signoff/barmeta.toml midrail --corner tt, which supplies the kit's
* models, the corner's vdd and vref and the cells.
* In the co-simulated benches the bridge holds clkc at vdd/2 for the first 4.5 ns, while the logic
* is still unknown. Here clkc follows vdd/2 for 5 ns, then falls, and one decision follows.

.param vcm=0.45 vd=5m

* supplies ramped from zero, so the operating point is the trivial one
vdd vdd 0 pwl(0 0 2n {vdd})
vtop_p top_p 0 pwl(0 0 2n {vcm+vd/2})
vtop_n top_n 0 pwl(0 0 2n {vcm-vd/2})
rtop_p top_p inp 50
rtop_n top_n inn 50

* clkc at vdd/2 until 5 ns, low, then high from 10 ns for 4.07 ns
vclk clock 0 pwl(0 0 2n {vdd/2} 5n {vdd/2} 5.1n 0 10n 0 10.1n {vdd} 14.17n {vdd} 14.27n 0)
rclk clock clkc 50

xcomparator inp inn clkc outp outn prep pren vdd 0 comparator
xdeadline prep pren clkc dl done vdd 0 deadline
xdetector outp outn dl clkc rdy bit vdd 0 detector
cw_done done 0 3f
cw_rdy rdy 0 3f
cw_bit bit 0 3f

.control
set num_threads=1
save v(vdd) v(clkc) v(outp) v(outn) v(dl) v(done) v(rdy) v(bit) i(vdd)
tran 5p 18n

* supply current while clkc sits at mid-rail, after the ramp
meas tran i_midrail avg i(vdd) from=3n to=5n
let midrail_current_ua = -i_midrail*1e6
print midrail_current_ua

* every output low once clkc has fallen, before the next evaluation
let vsup = v(vdd)[length(v(vdd)) - 1]
let low = 0.1*vsup
let wrong = 0
foreach node outp outn dl done rdy bit
  meas tran level max v($node) from=8n to=9.9n
  if level > low
    let wrong = wrong + 1
  end
end

* then a normal decision of +5 mV, captured as ready with the right bit
let half = vsup/2
meas tran tdone when v(done)=half rise=1 from=10n
meas tran rdy_done find v(rdy) at=tdone
meas tran bit_done find v(bit) at=tdone
meas tran outp_end find v(outp) at=14n
meas tran outn_end find v(outn) at=14n
if tdone < 10n | rdy_done < half | bit_done < half | outp_end < 0.9*vsup | outn_end > low
  let wrong = wrong + 1
end
let midrail_wrong = wrong
print midrail_wrong
.endc
.end
