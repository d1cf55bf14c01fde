deadline and detector, block bench with the comparator
.param vdd=1.2 vref=0.9
.param vcm=0.45 vdiff=0 trip=0

* supplies, one for each block so that power can be read apart
vdd vdd 0 {vdd}
vdd_deadline vdd_deadline 0 {vdd}
vdd_detector vdd_detector 0 {vdd}
vss vss 0 0

* CDAC top plates
vinp top_p 0 {vcm+trip/2+vdiff/2}
vinn top_n 0 {vcm-trip/2-vdiff/2}
rinp top_p inp 50
rinn top_n inn 50

* comparator clock, rising at 1 ns
vclk clock 0 pulse(0 {vdd} 1n 100p 100p 4.07n 8.33n)
rclk clock clkc 50

xcomparator inp inn clkc outp outn prep pren vdd vss comparator
xdeadline prep pren clkc dl done vdd_deadline vss deadline
xdetector outp outn dl clkc rdy bit vdd_detector vss detector

* next stage: a standard-cell input and its wire on each output (estimate)
cw_done done vss 3f
cw_rdy rdy vss 3f
cw_bit bit vss 3f

.control
set num_threads=1
save v(vdd) v(clkc) v(outp) v(outn) v(dl) v(done) v(rdy) v(bit) i(vdd_deadline) i(vdd_detector)

* Loop variables are made here, in the constant plot: a vector made after a
* tran belongs to that run's plot and is gone after the next one.
let lo = 0
let hi = 0
let mid = 0
let step = 0
let search = 0
let index = 0
let cm = 0
let diff = 0
let offset = 0
let half = 0
let expect = 0
let dl_ns = 0
let done_ns = 0
let wrong = 0
let sign = 0
let figure = 0
let trips = vector(2)
let trip_cm = vector(2)
let trip_cm[0] = 0.45
let trip_cm[1] = 0.03
let case_cm = vector(4)
let case_diff = vector(4)
let case_trip = vector(4)
let case_cm[0] = 0.45
let case_cm[1] = 0.03
let case_cm[2] = 0.45
let case_cm[3] = 0.45
let case_diff[0] = 7.03m
let case_diff[1] = 7.03m
let case_diff[2] = 0.9
let case_diff[3] = -0.9
let case_trip[2] = 0
let case_trip[3] = 0
let search_cm = vector(3)
let search_sign = vector(3)
let search_trip = vector(3)
let search_cm[0] = 0.45
let search_cm[1] = 0.45
let search_cm[2] = 0.03
let search_sign[0] = 1
let search_sign[1] = -1
let search_sign[2] = 1

* trip points at the MSB and LSB common modes, from the sign of outp - outn before clkc falls
alterparam vdiff = 0
while index lt 2
  let cm = trip_cm[index]
  alterparam vcm = $&cm
  let lo = -10m
  let hi = 10m
  let step = 0
  while step lt 18
    let mid = (lo + hi)/2
    alterparam trip = $&mid
    reset
    tran 5p 4.5n
    meas tran vp find v(outp) at=4.4n
    meas tran vn find v(outn) at=4.4n
    if vp gt vn
      let hi = mid
    else
      let lo = mid
    end
    let step = step + 1
  end
  let trips[index] = (lo + hi)/2
  let index = index + 1
end
let figure = trips[0]*1e3
echo "trip_mv = $&figure"
let figure = trips[1]*1e3
echo "trip_lsb_mv = $&figure"
let case_trip[0] = trips[0]
let case_trip[1] = trips[1]
let search_trip[0] = trips[0]
let search_trip[1] = trips[0]
let search_trip[2] = trips[1]

* delays, captured levels, reset levels and power over one whole cycle:
* 1 LSB above the trip at the MSB and LSB common modes, then full scale both ways
let index = 0
while index lt 4
  let cm = case_cm[index]
  let diff = case_diff[index]
  let offset = case_trip[index]
  alterparam vcm = $&cm
  alterparam vdiff = $&diff
  alterparam trip = $&offset
  reset
  tran 2p 9.4n
  meas tran vsup find v(vdd) at=0.5n
  let half = vsup/2
  meas tran tclk when v(clkc)=$&half rise=1
  meas tran tdl when v(dl)=$&half rise=1
  meas tran tdone when v(done)=$&half rise=1
  meas tran rdy_done find v(rdy) at=$&tdone
  meas tran bit_done find v(bit) at=$&tdone
  meas tran rdy_reset max v(rdy) from=8n to=9.2n
  meas tran bit_reset max v(bit) from=8n to=9.2n
  meas tran dl_reset max v(dl) from=8n to=9.2n
  meas tran done_reset max v(done) from=8n to=9.2n
  meas tran i_deadline avg i(vdd_deadline) from=1n to=9.33n
  meas tran i_detector avg i(vdd_detector) from=1n to=9.33n
  let dl_ns = (tdl - tclk)*1e9
  let done_ns = (tdone - tclk)*1e9

  * every one of these is a wrong level: not ready, a wrong bit, or a
  * signal left high in reset
  let expect = diff gt 0
  if rdy_done lt half
    let wrong = wrong + 1
  end
  if (bit_done gt half) ne expect
    let wrong = wrong + 1
  end
  if rdy_reset gt 0.1*vsup
    let wrong = wrong + 1
  end
  if bit_reset gt 0.1*vsup
    let wrong = wrong + 1
  end
  if dl_reset gt 0.1*vsup
    let wrong = wrong + 1
  end
  if done_reset gt 0.1*vsup
    let wrong = wrong + 1
  end

  if index eq 0
    echo "dl_msb_ns = $&dl_ns"
    echo "done_msb_ns = $&done_ns"
    * one decision's energy at 80 M decisions/s
    let figure = -i_deadline*vsup*8.33n*80e6*1e6
    echo "power_deadline_uw = $&figure"
    let figure = -i_detector*vsup*8.33n*80e6*1e6
    echo "power_detector_uw = $&figure"
  end
  if index eq 1
    echo "dl_lsb_ns = $&dl_ns"
    echo "done_lsb_ns = $&done_ns"
  end
  if index eq 2
    echo "dl_full_pos_ns = $&dl_ns"
    echo "done_full_pos_ns = $&done_ns"
  end
  if index eq 3
    echo "dl_full_neg_ns = $&dl_ns"
    echo "done_full_neg_ns = $&done_ns"
  end
  let index = index + 1
end
echo "wrong_levels = $&wrong"

* residue that just resolves by DL: above and below the MSB trip, and above the LSB trip
* A 2 ps step is needed here: 5 ps moves the result by 15%.
* rdy is read at DONE. Both limits are tried first, a limit on the wrong side
* ends the search there, and the rest is a bisection in log steps.
while search lt 3
  let cm = search_cm[search]
  let sign = search_sign[search]
  let offset = search_trip[search]
  alterparam vcm = $&cm
  alterparam trip = $&offset
  let lo = 20u
  let hi = 20m
  let step = 0
  while step lt 14
    if step eq 0
      let mid = lo
    end
    if step eq 1
      let mid = hi
    end
    if step gt 1
      let mid = sqrt(lo*hi)
    end
    let diff = sign*mid
    alterparam vdiff = $&diff
    reset
    tran 2p 4n
    meas tran vsup find v(vdd) at=0.5n
    let half = vsup/2
    meas tran tdone when v(done)=$&half rise=1
    meas tran rdy_done find v(rdy) at=$&tdone
    if step gt 1
      if rdy_done gt half
        let hi = mid
      else
        let lo = mid
      end
    end
    if step eq 0
      if rdy_done gt half
        let hi = lo
        let step = 13
      end
    end
    if step eq 1
      if rdy_done lt half
        let lo = hi
        let step = 13
      end
    end
    let step = step + 1
  end
  let figure = sqrt(lo*hi)*1e3
  if search eq 0
    echo "residue_pos_mv = $&figure"
  end
  if search eq 1
    echo "residue_neg_mv = $&figure"
  end
  if search eq 2
    echo "residue_lsb_mv = $&figure"
  end
  let search = search + 1
end
.endc
.end
