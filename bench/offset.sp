barmeta comparator offset at the MSB and LSB common modes
* Run by hand with signoff sim signoff/barmeta.toml offset --corner tt, which supplies the kit's
* models, the corner's vdd and vref and the cells.

.param vcm={vref/2} vd=0

vdd vdd 0 {vdd}

* top plates through 50 ohm
vtop_p top_p 0 {vcm+vd/2}
vtop_n top_n 0 {vcm-vd/2}
rtop_p top_p inp 50
rtop_n top_n inn 50

vclk clk 0 pulse(0 {vdd} 0.5n 100p 100p 4.07n 8.33n)
rclk clk clkc 50

xcomp inp inn clkc outp outn prep pren vdd 0 comparator

* the comparator's own loads: deadline and detector, which drive the logic pins
xdl prep pren clkc dl vdd 0 deadline
xdet outp outn dl clkc rdy bit vdd 0 detector
cw_rdy rdy 0 3f
cw_bit bit 0 3f

.control
set num_threads=1
set noaskquit
save outp outn xcomp.la xcomp.lb

* Loop variables live in the constant plot; vectors made after a tran belong to its plot.
compose cms values 0.45 2.3m
let trips = cms*0
let index = 0
let low = 0
let high = 0
let mid = 0
let cm = 0
let figure = 0
let tries = 0
let sign_low = 0
let sign_high = 0
let centre = 0
let pair = 0
let found = 0
let estimate = 0
let side = 0
let ends = vector(2)
let input_low = 0
let input_high = 0
let vd_now = 0
let crossing = 0
let level = 0
let values = vector(2)

* the first decision (0.45 V) and the last (2.3 mV) under monotonic switching; the model
* bench gives the list of all eight
while index lt length(cms)
  let cm = cms[index]
  alterparam vcm = $&cm

  * Two runs 1 mV apart, read where the larger difference of the latch nodes la and lb first
  * reaches 0.1 V, give the trip point on a straight line (it is linear within 1 mV of the trip
  * point, where 50, 100 and 200 mV gave the same point within 5 uV). Runs 10 uV either side
  * of it confirm it, which leaves it within the bisection's own 20 uV bracket. A point outside
  * the pair moves the pair there, up to three times; one that is not confirmed is bisected.
  let centre = 0
  if index gt 0
    let centre = trips[index - 1]
  end
  let found = 0
  let pair = 0
  while pair lt 3
    let input_low = centre - 0.5e-3
    let input_high = centre + 0.5e-3
    alterparam vd = $&input_low
    reset
    stop when v(outp) > 0.8
    stop when v(outn) > 0.8
    tran 10p 3.1n
    delete all
    let latch = v(xcomp.la) - v(xcomp.lb)
    let ends[0] = latch[length(latch) - 1]
    set plot_low = $curplot
    alterparam vd = $&input_high
    reset
    stop when v(outp) > 0.8
    stop when v(outn) > 0.8
    tran 10p 3.1n
    delete all
    let latch = v(xcomp.la) - v(xcomp.lb)
    let ends[1] = latch[length(latch) - 1]
    set plot_high = $curplot

    * the earlier of the two crossings of 0.1 V, from runs whose difference got there
    let crossing = 1
    if abs(ends[0]) ge 0.1
      setplot $plot_low
      let level = 0.1
      if ends[0] lt 0
        let level = -0.1
      end
      meas tran reached when latch=$&level cross=1
      if reached lt crossing
        let crossing = reached
      end
    end
    if abs(ends[1]) ge 0.1
      setplot $plot_high
      let level = 0.1
      if ends[1] lt 0
        let level = -0.1
      end
      meas tran reached when latch=$&level cross=1
      if reached lt crossing
        let crossing = reached
      end
    end
    if crossing ge 1
      echo "no latch difference reached 0.1 V at vcm=$&cm, bisecting"
      let pair = 3
    else
      setplot $plot_low
      meas tran reading find latch at=$&crossing
      let values[0] = reading
      setplot $plot_high
      meas tran reading find latch at=$&crossing
      let values[1] = reading
      let estimate = input_low - values[0]*(input_high - input_low)/(values[1] - values[0])
      if abs(estimate - centre) le 0.5e-3
        let pair = 3
        let found = 1
      else
        let centre = estimate
        let pair = pair + 1
      end
    end
    destroy $plot_low $plot_high
  end

  if found gt 0
    let side = 0
    while side lt 2
      let vd_now = estimate + (side - 0.5)*20e-6
      alterparam vd = $&vd_now
      reset
      stop when v(outp) > 0.8
      stop when v(outn) > 0.8
      tran 10p 3.1n
      delete all
      let diff = v(outp) - v(outn)
      let ends[side] = diff[length(diff) - 1]
      destroy $curplot
      let side = side + 1
    end
    if ends[0] ge 0 | ends[1] le 0
      echo "trip point at vcm=$&cm not confirmed, bisecting"
      let found = 0
    end
  end

  if found gt 0
    let trips[index] = estimate
  else
    * Check the bracket, then bisect to 20 uV on the sign of outp - outn. Each run stops once
    * one output has passed 0.8 V, which a decided output passes at every corner and an
    * undecided one does not (reset clears the stop, so it is set before each tran); a latch
    * still undecided 2.6 ns after clkc rises gives its sign there. 10 ps steps and the stop
    * gave the figures of 5 ps steps to 3.1 ns within one bisection step. The LSB search
    * starts within 6 mV of the previous trip point, which saves three steps, and falls back to
    * +-30 mV when the trip point is not there.
    let low = -30e-3
    let high = 30e-3
    if index gt 0
      let low = trips[index - 1] - 6e-3
      let high = trips[index - 1] + 6e-3
    end
    let tries = 0
    while tries lt 2
      alterparam vd = $&low
      reset
      stop when v(outp) > 0.8
      stop when v(outn) > 0.8
      tran 10p 3.1n
      let diff = v(outp) - v(outn)
      let decision = diff[length(diff) - 1]
      delete all
      let sign_low = decision
      destroy $curplot
      alterparam vd = $&high
      reset
      stop when v(outp) > 0.8
      stop when v(outn) > 0.8
      tran 10p 3.1n
      let diff = v(outp) - v(outn)
      let decision = diff[length(diff) - 1]
      delete all
      let sign_high = decision
      destroy $curplot
      if sign_low < 0 & sign_high > 0
        let tries = 2
      else
        if low < -29e-3
          echo "error: the trip point is not within 30 mV at vcm=$&cm"
          quit 1
        end
        let low = -30e-3
        let high = 30e-3
        let tries = tries + 1
      end
    end

    while high - low > 20e-6
      let mid = (low + high)/2
      alterparam vd = $&mid
      reset
      stop when v(outp) > 0.8
      stop when v(outn) > 0.8
      tran 10p 3.1n
      let diff = v(outp) - v(outn)
      let decision = diff[length(diff) - 1]
      delete all
      if decision > 0
        let high = mid
      else
        let low = mid
      end
      destroy $curplot
    end
    let trips[index] = (low + high)/2
  end
  let figure = trips[index]*1e3
  echo "trip at $&cm V: $&figure mV"
  let index = index + 1
end

let last = length(cms) - 1
let figure = trips[0]*1e3
echo "offset_mv = $&figure"
let figure = trips[last]*1e3
echo "offset_lsb_mv = $&figure"
let figure = abs(trips[last] - trips[0])*1e3
echo "shift_mv = $&figure"
.endc
.end
