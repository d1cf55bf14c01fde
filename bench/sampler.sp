barmeta sampler: both samplers on their CDACs, 64 held samples of a full-scale tone
* Run by hand with signoff sim signoff/barmeta.toml sampler --corner tt, which supplies the kit's
* models, the corner's vdd and vref and the cells.


* supplies and reference, ramped from zero so that the operating point is the trivial one
vdda vdda 0 pwl(0 0 5n {vdd})
vref_src vref_src 0 pwl(0 0 5n {vref})
rref vref_src vref 50

* 4.84375 MHz, 31 cycles in 64 frames, 0.45 V +- 0.45 V a side
* The common mode ramps up with the supplies; each sine starts at zero.
vcm_src cm_src 0 pwl(0 0 5n 0.45)
vinp_src vinp_src cm_src sin(0 0.45 4.84375meg 0 0 0)
vinn_src vinn_src cm_src sin(0 -0.45 4.84375meg 0 0 0)
rinp vinp_src vinp 50
rinn vinn_src vinn 50

* tracking for 20.8 ns of each 100 ns frame, 50% to 50%
vtrk_src trk_src 0 pulse(0 {vdd} 10n 100p 100p 20.7n 100n)
rtrk trk_src trk 50

* samplers and CDACs, every sw high so the top plates hold the sampled input
xsp vinp topp trk vdda 0 sampler
xsn vinn topn trk vdda 0 sampler
xdp topp vdda vdda vdda vdda vdda vdda vdda vref vdda 0 cdac
xdn topn vdda vdda vdda vdda vdda vdda vdda vref vdda 0 cdac

* the comparator on the top plates, held in reset
xcmp topp topn 0 outp outn prep pren vdda 0 comparator

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(topp) v(topn) v(vdda) v(vref_src) vdda#branch vref_src#branch
tran 100p 6.61u

* held samples 1 ns after each falling edge of trk (30.85 ns into a frame), first two frames skipped
let difference = v(topp) - v(topn)
let held = vector(64)
let index = 0
while index < 64
  let when = 231.85n + index*100n
  let sample = 1e9
  meas tran sample find difference at=$&when
  if sample > 1e8
    echo "error: no held sample at $&when s"
    quit
  end
  let held[index] = sample
  let index = index + 1
end

* power of both blocks over whole frames after the first
let pdda = -v(vdda)*vdda#branch
let pref = -v(vref_src)*vref_src#branch
meas tran pdda_avg avg pdda from=110n to=6.61u
meas tran pref_avg avg pref from=110n to=6.61u
let sampler_power_uw = pdda_avg*1e6
let cdac_ref_power_uw = pref_avg*1e6
print sampler_power_uw cdac_ref_power_uw

set transient = $curplot
setplot new
let frame = vector(64)
let held = {$transient}.held
setscale frame
wrdata held.txt held
.endc
.end
