barmeta detector alone, four capture cycles
* run by `signoff sim signoff/detector.toml detector_alone --corner tt`

* supply ramp and four CLKC cycles of 8 ns, with DL rising 2 ns after CLKC
vdd vdd 0 pwl(0 0 0.1n 0 1.1n {vdd})

vclkc clkc_s 0 pwl(0 0
+ 4n 0 4.08n {vdd} 8n {vdd} 8.08n 0
+ 12n 0 12.08n {vdd} 16n {vdd} 16.08n 0
+ 20n 0 20.08n {vdd} 24n {vdd} 24.08n 0
+ 28n 0 28.08n {vdd} 32n {vdd} 32.08n 0)
vdl dl_s 0 pwl(0 0
+ 6n 0 6.08n {vdd} 8.2n {vdd} 8.28n 0
+ 14n 0 14.08n {vdd} 16.2n {vdd} 16.28n 0
+ 22n 0 22.08n {vdd} 24.2n {vdd} 24.28n 0
+ 30n 0 30.08n {vdd} 32.2n {vdd} 32.28n 0)

* latch outputs, low in reset
* 1: outp high 1.2 ns before DL
* 2: outn high 1.2 ns before DL
* 3: both at vdd/2 when DL rises, resolving to outp high 0.15 ns after it
* 4: both low
voutp outp_s 0 pwl(0 0
+ 4.8n 0 4.88n {vdd} 8.1n {vdd} 8.18n 0
+ 20.8n 0 20.88n {vdd/2} 22.15n {vdd/2} 22.23n {vdd} 24.1n {vdd} 24.18n 0)
voutn outn_s 0 pwl(0 0
+ 12.8n 0 12.88n {vdd} 16.1n {vdd} 16.18n 0
+ 20.8n 0 20.88n {vdd/2} 22.15n {vdd/2} 22.23n 0)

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
tran 5p 36n 0 20p

* A failed meas keeps the value that its vector had, so every vector starts at
* -9 and anything below -1 afterwards is a missing event.
let missing = -9
let vsup = missing
meas tran vsup find v(vdd) at=3.5n
if vsup lt 0.5
  echo "error: no supply"
  quit 1
end
let half = vsup/2
let high = 0.8*vsup
let low = 0.2*vsup

* levels expected while DL is high
compose expect_rdy values 1 1 0 0
compose expect_bit values 1 0 0 0

* out of the supply ramp with CLKC low
let wrong = 0
let rdy_start = missing
let bit_start = missing
meas tran rdy_start find v(rdy) at=3.9n
meas tran bit_start find v(bit) at=3.9n
if rdy_start gt low or rdy_start lt -1
  echo "wrong: rdy = $&rdy_start before the first cycle"
  let wrong = wrong + 1
end
if bit_start gt low or bit_start lt -1
  echo "wrong: bit = $&bit_start before the first cycle"
  let wrong = wrong + 1
end

* each cycle is checked at DL + 0.4 ns, just before CLKC falls (the capture
* holds while DL is high) and halfway through the reset that follows
let t_points = vector(3)
let want_rdy = vector(3)
let want_bit = vector(3)
let cycle = 1
while cycle le 4
  let t_dl = missing
  let t_fall = missing
  meas tran t_dl when v(dl)=$&half rise=$&cycle
  meas tran t_fall when v(clkc)=$&half fall=$&cycle
  if t_dl lt -1 or t_fall lt -1
    echo "error: DL or CLKC edge of cycle $&cycle not found"
    let wrong = wrong + 6
  else
    let t_points[0] = t_dl + 0.4n
    let t_points[1] = t_fall - 0.1n
    let t_points[2] = t_fall + 2n
    let want_rdy[0] = expect_rdy[cycle - 1]
    let want_rdy[1] = expect_rdy[cycle - 1]
    let want_rdy[2] = 0
    let want_bit[0] = expect_bit[cycle - 1]
    let want_bit[1] = expect_bit[cycle - 1]
    let want_bit[2] = 0
    let point = 0
    while point lt 3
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

* rdy rises while DL is still low (the capture is open until DL rises), so in
* the first cycle this delay is negative
let t_dl = missing
let t_rdy = missing
meas tran t_dl when v(dl)=$&half rise=1
meas tran t_rdy when v(rdy)=$&half rise=1 td=4n
if t_dl lt -1 or t_rdy lt -1
  echo "error: no rdy edge in the first cycle"
  let wrong = wrong + 1
else
  let capture_delay = (t_rdy - t_dl)*1e12
  echo "capture_delay_ps = $&capture_delay"
end
echo "wrong_captures = $&wrong"
.endc
.end
