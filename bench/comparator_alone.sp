barmeta comparator alone, decisions at both common-mode ends and at full scale
* run by `signoff sim signoff/comparator.toml comparator_alone --corner tt`

.param vcm=0.45 vd=2m

vdd vdd 0 {vdd}

* CDAC top plates through 50 ohm
vtop_p top_p 0 {vcm+vd/2}
vtop_n top_n 0 {vcm-vd/2}
rtop_p top_p inp 50
rtop_n top_n inn 50

* one evaluation: rises at 0.5 ns, 4.17 ns high
vclk clk 0 pulse(0 {vdd} 0.5n 100p 100p 4.07n 8.33n)
rclk clk clkc 50

xcomp inp inn clkc outp outn prep pren vdd 0 comparator

* detector inputs, measured, and the deadline's start gate, estimated
coutp outp 0 7.4f
coutn outn 0 7.4f
cprep prep 0 8f
cpren pren 0 8f

.control
set num_threads=1
set noaskquit
save v(vdd) v(clkc) v(outp) v(outn)

* MSB and LSB common modes at +-2 mV, then full scale both ways
* (compose would read "2e-3 -2e-3" as one difference)
let case_vcm = vector(6)
let case_vd = vector(6)
let case_vcm[0] = 0.45
let case_vcm[1] = 0.45
let case_vcm[2] = 2.3e-3
let case_vcm[3] = 2.3e-3
let case_vcm[4] = 0.45
let case_vcm[5] = 0.45
let case_vd[0] = 2e-3
let case_vd[1] = -2e-3
let case_vd[2] = 2e-3
let case_vd[3] = -2e-3
let case_vd[4] = 0.9
let case_vd[5] = -0.9

* A failed meas keeps the value that its vector had, so every vector starts
* out of range and is checked after its meas.
let missing = -99
let wrong = 0
let reset_worst = 0
let index = 0
while index lt 6
  let vcm_now = case_vcm[index]
  let vd_now = case_vd[index]
  alterparam vcm = $&vcm_now
  alterparam vd = $&vd_now
  reset
  tran 5p 7.5n 0 5p

  let vsup = missing
  let t_fall = missing
  let decision = missing
  let outp_after = missing
  let outn_after = missing
  meas tran vsup find v(vdd) at=0.4n
  if vsup lt 0.5
    echo "error: no supply in case $&index"
    quit 1
  end
  let half = vsup/2
  meas tran t_fall when v(clkc)=$&half fall=1
  if t_fall lt 0
    echo "wrong: no clkc fall in case $&index"
    let wrong = wrong + 1
  else
    * The latch resets six gate delays after clkc falls, so at ss_cold the schematic
    * takes 1.2 ns to bring the high output below 0.1 vdd; the outputs are read
    * 2 ns after clkc falls, half way through the reset.
    let t_decide = t_fall - 0.1n
    let t_reset = t_fall + 2n
    let diff = v(outp) - v(outn)
    meas tran decision find diff at=$&t_decide
    meas tran outp_after find v(outp) at=$&t_reset
    meas tran outn_after find v(outn) at=$&t_reset
    if decision lt -50 or outp_after lt -50 or outn_after lt -50
      echo "wrong: a level is missing in case $&index"
      let wrong = wrong + 1
    else
      let signed = decision*(2*(vd_now gt 0) - 1)
      echo "case $&index: vcm = $&vcm_now V, vd = $&vd_now V, outp - outn = $&decision V, after reset $&outp_after V and $&outn_after V"
      if signed lt 0.8*vsup
        echo "wrong: decision $&decision V in case $&index"
        let wrong = wrong + 1
      end
      if outp_after gt 0.1*vsup or outn_after gt 0.1*vsup
        echo "wrong: outputs not reset in case $&index"
        let wrong = wrong + 1
      end
      * time for the output that was high to fall below 0.1 vdd
      let low = 0.1*vsup
      let t_low = missing
      if decision gt 0
        meas tran t_low when v(outp)=$&low fall=1 td=$&t_fall
      else
        meas tran t_low when v(outn)=$&low fall=1 td=$&t_fall
      end
      if t_low lt 0
        echo "wrong: the high output never fell in case $&index"
        let wrong = wrong + 1
      else
        let reset_case = (t_low - t_fall)*1e9
        if reset_case gt reset_worst
          let reset_worst = reset_case
        end
      end
    end
  end
  destroy all
  let index = index + 1
end
echo "reset_ns = $&reset_worst"
echo "wrong_decisions = $&wrong"
.endc
.end
