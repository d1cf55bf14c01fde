barmeta deadline alone, three CLKC cycles
* run by `signoff sim signoff/deadline.toml deadline_alone --corner tt`

vdd vdd 0 {vdd}

* CLKC rises at 0.5 ns, 8.33 ns and 16.66 ns later
vclkc clkc_s 0 pulse(0 {vdd} 0.5n 100p 100p 4.17n 8.33n)
rclkc clkc_s clkc 50

* preamp outputs: a 1 ns ramp from 0.2 ns after CLKC, back to 0 as CLKC falls
* 1: both (a small residue)
* 2: prep alone (full scale)
* 3: pren alone (full scale the other way)
vprep prep_s 0 pwl(0 0
+ 0.7n 0 1.7n {vdd} 4.77n {vdd} 4.87n 0
+ 9.03n 0 10.03n {vdd} 13.1n {vdd} 13.2n 0)
vpren pren_s 0 pwl(0 0
+ 0.7n 0 1.7n {vdd} 4.77n {vdd} 4.87n 0
+ 17.36n 0 18.36n {vdd} 21.43n {vdd} 21.53n 0)
rprep prep_s prep 5k
rpren pren_s pren 5k
* preamp output capacitance (estimate)
cprep prep 0 10f
cpren pren 0 10f

xdeadline prep pren clkc dl vdd 0 deadline

* detector input (as measured) and a standard-cell input
cdl dl 0 2.9f

.control
set num_threads=1
set noaskquit
save v(clkc) v(prep) v(pren) v(dl)
tran 5p 25.4n 0 20p

* A failed meas keeps the value that its vector had, so every vector starts at
* -9 and anything below -1 afterwards is a missing event.
let missing = -9
let vsup = missing
meas tran vsup find v(clkc) at=3n
if vsup lt 0.5
  echo "error: no clock"
  quit 1
end
let half = vsup/2
let low = 0.1*vsup

* the higher preamp output, which starts the chain
let upper = (v(prep) gt v(pren))*v(prep) + (v(prep) le v(pren))*v(pren)

let wrong = 0
let reset = 0
let cycle = 1
while cycle le 3
  let t_rise = missing
  let t_fall = missing
  let t_dl = missing
  let t_dl_fall = missing
  meas tran t_rise when v(clkc)=$&half rise=$&cycle
  meas tran t_fall when v(clkc)=$&half fall=$&cycle
  meas tran t_dl when v(dl)=$&half rise=$&cycle
  meas tran t_dl_fall when v(dl)=$&half fall=$&cycle
  if t_rise lt -1 or t_fall lt -1
    echo "error: CLKC edges of cycle $&cycle not found"
    let wrong = wrong + 4
  else
    * DL low before CLKC rises
    let t_check = t_rise - 0.1n
    let dl_at = missing
    meas tran dl_at find v(dl) at=$&t_check
    if dl_at gt low or dl_at lt -1
      echo "wrong: cycle $&cycle dl = $&dl_at before CLKC"
      let wrong = wrong + 1
    end

    * one DL edge up while CLKC is high, and its fall in reset: a second rise
    * in the same cycle would put this cycle's fall before CLKC falls
    if t_dl lt t_rise or t_dl gt t_fall or t_dl_fall lt t_fall
      echo "wrong: cycle $&cycle dl rises at $&t_dl s and falls at $&t_dl_fall s"
      let wrong = wrong + 1
    end

    * DL 150 to 750 ps after the higher preamp output reaches 0.3 V: the start gate and one chain
    * stage, the detector's window stages adding the rest of the latch-like delay
    let t_start = missing
    let prep_from = t_rise
    meas tran t_start when upper=0.3 rise=1 from=$&prep_from
    let start_delay = t_dl - t_start
    if t_start lt t_rise or t_dl lt -1 or start_delay lt 150p or start_delay gt 750p
      echo "wrong: cycle $&cycle DL $&start_delay s after a preamp output reached 0.3 V"
      let wrong = wrong + 1
    end

    * reset 2 ns after CLKC falls, half-way to the next evaluation
    let t_check = t_fall + 2n
    let dl_at = missing
    meas tran dl_at find v(dl) at=$&t_check
    if dl_at gt low or dl_at lt -1
      echo "wrong: cycle $&cycle dl = $&dl_at at $&t_check s"
      let wrong = wrong + 1
    end

    * reset time: CLKC falling to DL below 0.1*vdd
    let t_dl_low = missing
    meas tran t_dl_low when v(dl)=$&low fall=$&cycle
    if t_dl_low lt -1
      echo "wrong: cycle $&cycle dl never falls below 0.1*vdd"
      let wrong = wrong + 1
    else
      let figure = (t_dl_low - t_fall)*1e12
      if figure gt reset
        let reset = figure
      end
    end

    if cycle eq 1
      let figure = start_delay*1e12
      echo "dl_after_prep_ps = $&figure"
    end
  end
  let cycle = cycle + 1
end

* nothing after the last reset
let dl_at = missing
meas tran dl_at find v(dl) at=25.3n
if dl_at gt low or dl_at lt -1
  echo "wrong: dl = $&dl_at at the end"
  let wrong = wrong + 1
end

echo "reset_ps = $&reset"
echo "wrong_levels = $&wrong"
.endc
.end
