barmeta detector alone, four capture cycles
* run by `signoff sim signoff/detector.toml detector_alone --corner tt`

* supply ramp, then four cycles of 8.33 ns: CLKC high for 3.75 ns (the shortest high phase),
* DL 1.5 ns after CLKC rises and 0.2 ns after it falls, as the deadline gives them
vdd vdd 0 pwl(0 0 0.1n 0 1.1n {vdd})

vclkc clkc_s 0 pwl(0 0
+ 2n 0 2.08n {vdd} 5.75n {vdd} 5.83n 0
+ 10.33n 0 10.41n {vdd} 14.08n {vdd} 14.16n 0
+ 18.66n 0 18.74n {vdd} 22.41n {vdd} 22.49n 0
+ 26.99n 0 27.07n {vdd} 30.74n {vdd} 30.82n 0
+ 35.32n 0 35.4n {vdd})
vdl dl_s 0 pwl(0 0
+ 3.5n 0 3.56n {vdd} 5.95n {vdd} 6.01n 0
+ 11.83n 0 11.89n {vdd} 14.28n {vdd} 14.34n 0
+ 20.16n 0 20.22n {vdd} 22.61n {vdd} 22.67n 0
+ 28.49n 0 28.55n {vdd} 30.94n {vdd} 31n 0)

* latch outputs, low in reset from 0.1 ns after CLKC falls
* 1: outp high 1.2 ns before DL
* 2: outn high 1.2 ns before DL
* 3: both at vdd/2 when DL rises, resolving to outp high 0.6 ns after it, past the window
* 4: both low
voutp outp_s 0 pwl(0 0
+ 2.3n 0 2.38n {vdd} 5.85n {vdd} 5.93n 0
+ 18.96n 0 19.04n {vdd/2} 20.76n {vdd/2} 20.84n {vdd} 22.51n {vdd} 22.59n 0)
voutn outn_s 0 pwl(0 0
+ 10.63n 0 10.71n {vdd} 14.18n {vdd} 14.26n 0
+ 18.96n 0 19.04n {vdd/2} 20.76n {vdd/2} 20.84n 0)

rclkc clkc_s clkc 50
rdl dl_s dl 50
routp outp_s outp 50
routn outn_s outn 50

xdet outp outn dl clkc rdy bit vdd 0 detector

* standard-cell inputs
crdy rdy 0 3f
cbit bit 0 3f

.control
set num_threads=1
set noaskquit
save v(vdd) v(clkc) v(dl) v(rdy) v(bit)
tran 5p 37n 0 20p

* A failed meas keeps the value that its vector had, so every vector starts at
* -9 and anything below -1 afterwards is a missing event.
let missing = -9
let vsup = missing
meas tran vsup find v(vdd) at=1.9n
if vsup lt 0.5
  echo "error: no supply"
  quit 1
end
let half = vsup/2
let high = 0.8*vsup
let low = 0.2*vsup

* levels captured in each cycle
compose expect_rdy values 1 1 0 0
compose expect_bit values 1 0 0 0

* Each cycle is checked 10 ps before DL (cleared by the clear since CLKC rose), then held:
* 1.5 ns after DL, just after CLKC falls, just after DL falls, 1.4 ns after CLKC falls (the
* register's clock, DONE, comes 0.5 to 1.1 ns after it) and 10 ps before CLKC rises again.
let wrong = 0
let t_points = vector(6)
let want_rdy = vector(6)
let want_bit = vector(6)
let cycle = 1
while cycle le 4
  let t_dl = missing
  let t_fall = missing
  let t_dl_fall = missing
  let t_next = missing
  let rising = cycle + 1
  meas tran t_dl when v(dl)=$&half rise=$&cycle
  meas tran t_fall when v(clkc)=$&half fall=$&cycle
  meas tran t_dl_fall when v(dl)=$&half fall=$&cycle
  meas tran t_next when v(clkc)=$&half rise=$&rising
  if t_dl lt -1 or t_fall lt -1 or t_dl_fall lt -1 or t_next lt -1
    echo "error: DL or CLKC edge of cycle $&cycle not found"
    let wrong = wrong + 12
  else
    let t_points[0] = t_dl - 10p
    let t_points[1] = t_dl + 1.5n
    let t_points[2] = t_fall + 10p
    let t_points[3] = t_dl_fall + 10p
    let t_points[4] = t_fall + 1.4n
    let t_points[5] = t_next - 10p
    let want_rdy = expect_rdy[cycle - 1] + 0*want_rdy
    let want_bit = expect_bit[cycle - 1] + 0*want_bit
    let want_rdy[0] = 0
    let want_bit[0] = 0
    let point = 0
    while point lt 6
      let t_check = t_points[point]
      let rdy_at = missing
      let bit_at = missing
      meas tran rdy_at find v(rdy) at=$&t_check
      meas tran bit_at find v(bit) at=$&t_check
      * 1 high, -1 low, 0 in between, -3 missing
      let level_rdy = (rdy_at gt high) - (rdy_at lt low) - 2*(rdy_at lt -1)
      let level_bit = (bit_at gt high) - (bit_at lt low) - 2*(bit_at lt -1)
      if level_rdy ne 2*want_rdy[point] - 1
        echo "wrong: cycle $&cycle rdy = $&rdy_at at $&t_check s"
        let wrong = wrong + 1
      end
      if level_bit ne 2*want_bit[point] - 1
        echo "wrong: cycle $&cycle bit = $&bit_at at $&t_check s"
        let wrong = wrong + 1
      end
      let point = point + 1
    end
  end
  let cycle = cycle + 1
end

* the last capture cleared by the next CLKC alone, with no DL after it
let rdy_end = missing
let bit_end = missing
meas tran rdy_end find v(rdy) at=36.9n
meas tran bit_end find v(bit) at=36.9n
if rdy_end gt low or rdy_end lt -1 or bit_end gt low or bit_end lt -1
  echo "wrong: rdy = $&rdy_end, bit = $&bit_end after the last clear"
  let wrong = wrong + 1
end

* rdy after DL, and the clear: CLKC's rise to rdy's fall, in the first and second cycles
let t_dl = missing
let t_rdy = missing
let t_clk = missing
let t_clear = missing
meas tran t_dl when v(dl)=$&half rise=1
meas tran t_rdy when v(rdy)=$&half rise=1 td=3n
meas tran t_clk when v(clkc)=$&half rise=2
meas tran t_clear when v(rdy)=$&half fall=1 td=10n
if t_dl lt -1 or t_rdy lt -1 or t_clk lt -1 or t_clear lt -1
  echo "error: no rdy edge in the first two cycles"
  let wrong = wrong + 1
else
  let capture_delay = (t_rdy - t_dl)*1e12
  let clear_delay = (t_clear - t_clk)*1e12
  echo "capture_delay_ps = $&capture_delay"
  echo "clear_delay_ps = $&clear_delay"
end
echo "wrong_captures = $&wrong"
.endc
.end
