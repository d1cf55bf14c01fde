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
xdl prep pren clkc dl done vdd 0 deadline
xdet outp outn dl clkc rdy bit vdd 0 detector
cw_done done 0 5f
cw_rdy rdy 0 3f
cw_bit bit 0 3f

.control
set num_threads=1
set noaskquit
save outp outn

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

* the first decision (0.45 V) and the last (2.3 mV) under monotonic switching; the model
* bench gives the list of all eight
while index lt length(cms)
  let cm = cms[index]
  alterparam vcm = $&cm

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
    destroy tran1
    alterparam vd = $&high
    reset
    stop when v(outp) > 0.8
    stop when v(outn) > 0.8
    tran 10p 3.1n
    let diff = v(outp) - v(outn)
    let decision = diff[length(diff) - 1]
    delete all
    let sign_high = decision
    destroy tran1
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
    destroy tran1
  end
  let trips[index] = (low + high)/2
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
