barmeta convert: held levels at code centres after a supply ramp
* bench/convert.py runs it in a folder beside the co-simulation's files, after the kit's models,
* the corner's vdd and vref and the cells (signoff sim signoff/barmeta.toml convert --corner tt).
* Whole converter with the conversion control co-simulated in Icarus. The frame after reset
* converts a level near full scale (start-up), then one frame for each of the other levels.

.param period={100n/12} ramp=20n
.param release={8*period-2n}

* supplies and reference, ramped from zero with every capacitor empty
vdda vdda 0 pwl(0 0 {ramp} {vdd})
vref_src vref_src 0 pwl(0 0 {ramp} {vref})
rref vref_src vref 50

* held levels through 50 ohm, typed out by bench/convert_levels.py
vinp_src vinp_src 0 pwl(0n 0 20.0000n 0.880664 159.3333n 0.880664 159.4333n 0.005273 259.3333n 0.005273 259.4333n 0.061523 359.3333n 0.061523 359.4333n 0.117773 459.3333n 0.117773 459.4333n 0.177539 559.3333n 0.177539 559.4333n 0.233789 659.3333n 0.233789 659.4333n 0.290039 759.3333n 0.290039 759.4333n 0.349805 859.3333n 0.349805 859.4333n 0.406055 959.3333n 0.406055 959.4333n 0.448242 1059.3333n 0.448242 1059.4333n 0.451758 1159.3333n 0.451758 1159.4333n 0.493945 1259.3333n 0.493945 1259.4333n 0.550195 1359.3333n 0.550195 1359.4333n 0.609961 1459.3333n 0.609961 1459.4333n 0.666211 1559.3333n 0.666211 1559.4333n 0.722461 1659.3333n 0.722461 1659.4333n 0.782227 1759.3333n 0.782227 1759.4333n 0.838477 1859.3333n 0.838477 1859.4333n 0.894727)
vinn_src vinn_src 0 pwl(0n 0 20.0000n 0.019336 159.3333n 0.019336 159.4333n 0.894727 259.3333n 0.894727 259.4333n 0.838477 359.3333n 0.838477 359.4333n 0.782227 459.3333n 0.782227 459.4333n 0.722461 559.3333n 0.722461 559.4333n 0.666211 659.3333n 0.666211 659.4333n 0.609961 759.3333n 0.609961 759.4333n 0.550195 859.3333n 0.550195 859.4333n 0.493945 959.3333n 0.493945 959.4333n 0.451758 1059.3333n 0.451758 1059.4333n 0.448242 1159.3333n 0.448242 1159.4333n 0.406055 1259.3333n 0.406055 1259.4333n 0.349805 1359.3333n 0.349805 1359.4333n 0.290039 1459.3333n 0.290039 1459.4333n 0.233789 1559.3333n 0.233789 1559.4333n 0.177539 1659.3333n 0.177539 1659.4333n 0.117773 1759.3333n 0.117773 1759.4333n 0.061523 1859.3333n 0.061523 1859.4333n 0.005273)
rinp vinp_src vinp 50
rinn vinn_src vinn 50

.include converter.inc

.control
set num_threads=1
save vdda vref_src vdda#branch vref_src#branch clkc xcore.xcmp.vb
tran 50p 1970n

* analog power over whole frames after the first
let pdda = -v(vdda)*vdda#branch
let pref = -v(vref_src)*vref_src#branch
meas tran pdda_avg avg pdda from=166.667n to=1966.667n
meas tran pref_avg avg pref from=166.667n to=1966.667n
let power_uw = (pdda_avg + pref_avg)*1e6
let vdda_uw = pdda_avg*1e6
let vref_uw = pref_avg*1e6
print power_uw vdda_uw vref_uw

* comparator bias at the first MSB decision after the supply ramp against the last one's;
* counted from 64 ns (reset release) so that clkc's rise with the supply is not taken
let half = v(vdda)[length(v(vdda)) - 1]/2
meas tran first_msb when v(clkc)=half rise=1 td=64n
meas tran last_msb when v(clkc)=half rise=145 td=64n
meas tran vb_first find v(xcore.xcmp.vb) at=first_msb
meas tran vb_last find v(xcore.xcmp.vb) at=last_msb
let bias_error_mv = abs(vb_first - vb_last)*1e3
print bias_error_mv
.endc
.end
