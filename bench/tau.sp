barmeta comparator latch time constant from decision times near the trip point
* Run by hand with signoff sim signoff/barmeta.toml tau --corner tt, which supplies the kit's
* models, the corner's vdd and vref and the cells.

.param vcm=0.45 vd=0
.options abstol=1e-15 vntol=1e-9 chgtol=1e-18

vdd vdd 0 {vdd}

* top plates through 50 ohm
vtop_p top_p 0 {vcm+vd/2}
vtop_n top_n 0 {vcm-vd/2}
rtop_p top_p inp 50
rtop_n top_n inn 50

* one evaluation: rises at 0.5 ns, 4.17 ns high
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
save outp outn clkc vdd dl

foreach cm 0.45 0.0023
  alterparam vcm=$cm

  * trip point: bisect the differential input on the sign of outp - outn
  * just before clkc falls, from +-20 mV down to a bracket of about 1 nV. Each bisection
  * run stops once one output has passed 0.8 V (reset clears the stop, so it is set before
  * each tran), and a latch still undecided gives its sign at the end of the run.
  let low = -20e-3
  let high = 20e-3
  alterparam vd = 20e-3
  reset
  tran 5p 4.6n 0 5p
  let diff = v(outp) - v(outn)
  meas tran decision find diff at=4.55n
  if decision < 0
    echo "error: the trip point is above 20 mV at vcm=$cm"
    quit 1
  end
  destroy tran1
  alterparam vd = -20e-3
  reset
  tran 5p 4.6n 0 5p
  let diff = v(outp) - v(outn)
  meas tran decision find diff at=4.55n
  if decision > 0
    echo "error: the trip point is below -20 mV at vcm=$cm"
    quit 1
  end
  destroy tran1

  let step = 0
  while step < 25
    let mid = (low + high)/2
    alterparam vd = $&mid
    reset
    stop when v(outp) > 0.8
    stop when v(outn) > 0.8
    tran 5p 4.6n 0 5p
    let diff = v(outp) - v(outn)
    let decision = diff[length(diff) - 1]
    delete all
    if decision > 0
      let high = mid
    else
      let low = mid
    end
    let step = step + 1
    destroy tran1
  end
  let trip = (low + high)/2
  let tripuv = trip*1e6
  echo "common mode $cm V"
  echo "trip_uv = $&tripuv"

  * decision times at residues of 1 mV, 100 uV and 10 uV above the trip
  let residue = vector(3)
  let residue[0] = 1e-3
  let residue[1] = 1e-4
  let residue[2] = 1e-5
  let tdec = vector(3)
  let index = 0
  while index < 3
    let vin = trip + residue[index]
    alterparam vd = $&vin
    reset
    tran 2p 4.6n 0 2p
    let vmid = v(vdd)[0]/2
    let diff = v(outp) - v(outn)
    meas tran tclk when v(clkc)=vmid rise=1
    meas tran tout when diff=vmid cross=1
    meas tran decision find diff at=4.55n
    if tclk < 0 | tout < 0 | decision < 0
      echo "error: no decision, or a wrong one, at vcm=$cm"
      quit 1
    end
    let tdec[index] = tout - tclk
    if index eq 0
      meas tran tdl when v(dl)=vmid rise=1
      if tdl < 0
        echo "error: no DL at vcm=$cm"
        quit 1
      end
      let dlps = (tdl - tclk)*1e12
      echo "dl_ps = $&dlps"
    end
    let index = index + 1
    destroy tran1
  end

  * straight-line fit of decision time against ln(residue)
  let x = ln(residue)
  let xm = mean(x)
  let ym = mean(tdec)
  let slope = mean((x - xm)*(tdec - ym))/mean((x - xm)*(x - xm))
  let tau = -slope
  let deviation = tdec - (ym + slope*(x - xm))
  let worst = vecmax(abs(deviation))
  let t1 = tdec[0]*1e12
  let t2 = tdec[1]*1e12
  let t3 = tdec[2]*1e12
  let taups = tau*1e12
  let worstps = worst*1e12
  echo "decision times at 1 mV, 100 uV and 10 uV: $&t1 $&t2 $&t3 ps"
  echo "tau_fit_deviation_ps = $&worstps"
  * Points off one line give no tau: nan fails the row as a circuit that did not do what
  * the bench measures, where an error would read as a broken bench.
  if tau <= 0 | worst > 0.1*tau
    echo "tau_line = 0"
    echo "tau_ps = nan"
  else
    echo "tau_line = 1"
    echo "tau_ps = $&taups"
  end
end
.endc
.end
