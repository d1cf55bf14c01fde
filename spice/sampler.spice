* sampler: bootstrapped NMOS sampling switch, tracks while trk is high
.subckt sampler vin vout trk vdd vss

* trk buffer and delayed copies, so the logic drives one small gate
xtrkb_n trkb trk vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtrkb_p trkb trk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtrkd_n trkd trkb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtrkd_p trkd trkb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtrkdb_n trkdb trkd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtrkdb_p trkdb trkd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* switch, 6u to balance hold leakage at ff_hot against tracking at ss_cold
* vout is on the shared drain to keep the top-plate junction small.
xsw vout gate vin vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* boost capacitor, 600 fF, about 20 times the gate load for 1.03 V of boost at ss_cold
xcb boost bottom cap_cmim w=20u l=20u

* hold: charge the boost capacitor to vdd
* The bottom plate is pulled down only once trkdb rises, after the gate is off, so that it
* never draws on the input while the switch conducts.
xchg boost gate vdd boost sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbot1 bottom trkb stack vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbot2 stack trkdb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* track: boost capacitor across input and gate
xpass gate pass boost boost sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin bottom gate vin vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pass gate follows the bottom plate in track
* Tied to ground it would see 2.1 V across its oxide, here only the boost voltage. xpg_g
* carries the top of the input range, which xpg_n passes only up to vdd less a threshold.
xpg_p pass trkd vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpg_n pass trkd bottom vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpg_g pass gate bottom vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* gate discharge, cascoded because the gate rises to 2.1 V
* xcasc_p holds the cascode source at vdd in track, so neither device sees more than vdd.
xcas gate vdd casc vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdis casc trkb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcasc_p casc trkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* estimated wire and plate loads
cw_gate gate vss 3f
cw_boost boost vss 2f
* bottom plate of the boost capacitor, 5%
cw_bottom bottom vss 30f
.ends sampler
