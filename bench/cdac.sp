barmeta cdac: bit steps of both halves after a held full-scale sample, and the top-plate capacitance
* Run by hand with signoff sim signoff/barmeta.toml cdac --corner tt, which supplies the kit's
* models, the corner's vdd and vref and the cells. The model bench runs it too.

* supplies and reference, ramped from zero
vdda vdda 0 pwl(0 0 5n {vdd})
vref_src vref_src 0 pwl(0 0 5n {vref})
rref vref_src vref 50

* both inputs at the top of their range through 50 ohm, so that the top plates fall through
* every step and end just above ground, as one side does for a full-scale input
vin_src in_src 0 pwl(0 0 5n {vref})
rinp in_src vinp 50
rinn in_src vinn 50

* one tracking phase, then hold
vtrk_src trk_src 0 pwl(0 0 10n 0 10.1n {vdd} 30.8n {vdd} 30.9n 0)
rtrk trk_src trk 50

* Each line falls from vdd in turn, largest capacitor first, the p side at 40 ns + 20 ns k and
* the n side 10 ns later, so each step settles alone and follows the monotonic path.
vswp6 swp6 0 pwl(0 0 5n {vdd} 40n {vdd} 40.06n 0)
vswp5 swp5 0 pwl(0 0 5n {vdd} 60n {vdd} 60.06n 0)
vswp4 swp4 0 pwl(0 0 5n {vdd} 80n {vdd} 80.06n 0)
vswp3 swp3 0 pwl(0 0 5n {vdd} 100n {vdd} 100.06n 0)
vswp2 swp2 0 pwl(0 0 5n {vdd} 120n {vdd} 120.06n 0)
vswp1 swp1 0 pwl(0 0 5n {vdd} 140n {vdd} 140.06n 0)
vswp0 swp0 0 pwl(0 0 5n {vdd} 160n {vdd} 160.06n 0)
vswn6 swn6 0 pwl(0 0 5n {vdd} 50n {vdd} 50.06n 0)
vswn5 swn5 0 pwl(0 0 5n {vdd} 70n {vdd} 70.06n 0)
vswn4 swn4 0 pwl(0 0 5n {vdd} 90n {vdd} 90.06n 0)
vswn3 swn3 0 pwl(0 0 5n {vdd} 110n {vdd} 110.06n 0)
vswn2 swn2 0 pwl(0 0 5n {vdd} 130n {vdd} 130.06n 0)
vswn1 swn1 0 pwl(0 0 5n {vdd} 150n {vdd} 150.06n 0)
vswn0 swn0 0 pwl(0 0 5n {vdd} 170n {vdd} 170.06n 0)

xsp vinp topp trk vdda 0 sampler
xsn vinn topn trk vdda 0 sampler
xdp topp swp6 swp5 swp4 swp3 swp2 swp1 swp0 vref vdda 0 cdac
xdn topn swn6 swn5 swn4 swn3 swn2 swn1 swn0 vref vdda 0 cdac
xcmp topp topn 0 outp outn prep pren vdda 0 comparator

* a third half, its top plate driven for the capacitance, with the sampler off and the
* comparator in reset as in hold
vdd_ac vdd_ac 0 {vdd}
vref_ac vref_ac 0 {vref}
vtop_ac top_ac 0 dc {vref/2} ac 1
xs_ac top_ac top_ac_s 0 vdd_ac 0 sampler
xd_ac top_ac vdd_ac vdd_ac vdd_ac vdd_ac vdd_ac vdd_ac vdd_ac vref_ac vdd_ac 0 cdac
xc_ac top_ac top_ac 0 outp_ac outn_ac prep_ac pren_ac vdd_ac 0 comparator
vtop_ref top_ref 0 {vref/2}
rtop_s top_ac_s top_ref 1meg

.control
set num_threads=1
set noaskquit

* top-plate capacitance at 1 MHz
ac lin 1 1meg 1meg
let top_f = abs(i(vtop_ac))/(2*pi*1e6)
let top_pf = top_f*1e12
echo "top_cap_pf = $&top_pf"
destroy all

save topp topn
tran 100p 180n

* each step 9 ns after its line falls, from the level 1 ns before it
let steps_p = vector(7)
let steps_n = vector(7)
let index = 0
while index lt 7
  let bit = 6 - index
  let t_p = 40n + 20n*index
  let t_n = 50n + 20n*index
  let before_p = 0
  let after_p = 0
  let before_n = 0
  let after_n = 0
  let when = t_p - 1n
  meas tran before_p find v(topp) at=$&when
  let when = t_p + 9n
  meas tran after_p find v(topp) at=$&when
  let when = t_n - 1n
  meas tran before_n find v(topn) at=$&when
  let when = t_n + 9n
  meas tran after_n find v(topn) at=$&when
  let steps_p[bit] = (before_p - after_p)*1e3
  let steps_n[bit] = (before_n - after_n)*1e3
  let step_p = steps_p[bit]
  let step_n = steps_n[bit]
  echo "step $&bit p $&step_p mV n $&step_n mV"
  let index = index + 1
end

* full scale: 256 steps of the smallest capacitor's weight in all, 127 units switched and the
* last decision's unit, differential
let full_scale_vppd = 2*(7*mean(steps_p) + steps_p[0])*1e-3
print full_scale_vppd

* each bit's weight against the bits below it and one unit, which a binary array matches;
* the worst over both halves is the DNL at that bit's transition, in LSB
let worst = 0
let bit = 1
while bit lt 7
  let below_p = 0
  let below_n = 0
  let lower = 0
  while lower lt bit
    let below_p = below_p + steps_p[lower]
    let below_n = below_n + steps_n[lower]
    let lower = lower + 1
  end
  let error_p = abs(steps_p[bit] - below_p - steps_p[0])/steps_p[0]
  let error_n = abs(steps_n[bit] - below_n - steps_n[0])/steps_n[0]
  if error_p > worst
    let worst = error_p
  end
  if error_n > worst
    let worst = error_n
  end
  let bit = bit + 1
end
let weight_error_lsb = worst
print weight_error_lsb

.endc
.end
