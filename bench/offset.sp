barmeta comparator offset at the MSB common mode

.param vdd=1.2 vref=0.9
.param vcm={vref/2} vd=0
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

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

* check the bracket, then bisect to 1 uV on the sign of outp - outn
* just before clkc falls
let low = -30e-3
let high = 30e-3
alterparam vd = -30e-3
reset
tran 5p 4.6n 0 5p
let diff = v(outp) - v(outn)
meas tran decision find diff at=4.55n
if decision > 0
  echo "error: the trip point is below -30 mV"
  quit 1
end
destroy tran1

alterparam vd = 30e-3
reset
tran 5p 4.6n 0 5p
let diff = v(outp) - v(outn)
meas tran decision find diff at=4.55n
if decision < 0
  echo "error: the trip point is above 30 mV"
  quit 1
end
destroy tran1

while high - low > 1e-6
  let mid = (low + high)/2
  alterparam vd = $&mid
  reset
  tran 5p 4.6n 0 5p
  let diff = v(outp) - v(outn)
  meas tran decision find diff at=4.55n
  if decision > 0
    let high = mid
  else
    let low = mid
  end
  destroy tran1
end

let offset = (low + high)/2*1e3
echo "offset_mv = $&offset"
.endc
.end
