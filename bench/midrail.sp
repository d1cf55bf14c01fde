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

* clkc at vdd/2 until 5 ns, low, then high from 10 ns for 3.65 ns, the shortest high phase
vclk clock 0 pwl(0 0 2n {vdd/2} 5n {vdd/2} 5.1n 0 10n 0 10.1n {vdd} 13.75n {vdd} 13.85n 0)
rclk clock clkc 50

xcomparator inp inn clkc outp outn prep pren vdd 0 comparator
xdeadline prep pren clkc dl vdd 0 deadline
xdetector outp outn dl clkc rdy bit vdd 0 detector
cw_rdy rdy 0 3f
cw_bit bit 0 3f

.control
set num_threads=1
save v(vdd) v(clkc) v(outp) v(outn) v(dl) v(rdy) v(bit) i(vdd)
tran 5p 16n

* supply current while clkc sits at mid-rail, after the ramp
meas tran i_midrail avg i(vdd) from=3n to=5n
let midrail_current_ua = -i_midrail*1e6
print midrail_current_ua

* the comparator and DL low once clkc has fallen, before the next evaluation
let vsup = v(vdd)[length(v(vdd)) - 1]
let low = 0.1*vsup
let half = vsup/2
let wrong = 0
foreach node outp outn dl
  meas tran level max v($node) from=8n to=9.9n
  if level > low
    let wrong = wrong + 1
  end
end

* The detector holds what it has until the next evaluation clears it, so rdy and bit must be
* low by DL, whatever the mid-rail clock left in it.
* A failed meas keeps the value its vector had, so each starts at -9.
let tdl = -9
let tfall = -9
let rdy_cleared = -9
let bit_cleared = -9
let rdy_done = -9
let bit_done = -9
meas tran tdl when v(dl)=half rise=1 from=10n
let tcleared = tdl - 10p
meas tran rdy_cleared find v(rdy) at=tcleared
meas tran bit_cleared find v(bit) at=tcleared
if tdl < 10n | rdy_cleared > low | bit_cleared > low | rdy_cleared < -1 | bit_cleared < -1
  let wrong = wrong + 1
end

* then a normal decision of +5 mV, ready with the right bit at DONE, the logic's delay after
* clkc's fall at the slow corner
meas tran tfall when v(clkc)=half fall=1 from=10n
let tdone = tfall + 1.06n
meas tran rdy_done find v(rdy) at=tdone
meas tran bit_done find v(bit) at=tdone
meas tran outp_end find v(outp) at=13.7n
meas tran outn_end find v(outn) at=13.7n
if tfall < 10n | rdy_done < half | bit_done < half | outp_end < 0.9*vsup | outn_end > low
  let wrong = wrong + 1
end
let midrail_wrong = wrong
print midrail_wrong
.endc
.end
