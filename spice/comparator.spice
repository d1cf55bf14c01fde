* comparator: current-limited PMOS preamp, NMOS second stage, PMOS-input StrongARM latch
.subckt comparator inp inn clkc outp outn prep pren vdd vss

* clock buffers
* clkb drives the preamp resets and the second stage's precharge chain
xclkb_n clkb clkc vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclkb_p clkb clkc vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* dn and dp precharge three stages after the preamp resets, once the second stage is off
xclkd1_n clkd1 clkb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclkd1_p clkd1 clkb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xclkd2_n clkd2 clkd1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclkd2_p clkd2 clkd1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xclkd_n clkd clkd2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclkd_p clkd clkd2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The latch resets three stages after that, once its inputs are off. Reset together with the
* preamp, the second stage and the latch inputs were still on and drew 0.6 pJ a cycle
* through the resets.
xclkr1_n clkr1 clkd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclkr1_p clkr1 clkd vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xclkr2_n clkr2 clkr1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclkr2_p clkr2 clkr1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xclkr_n clkr clkr2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclkr_p clkr clkr2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tail bias, 1.5 to 3 uA from corner to corner, always on
* The long NMOS acts as the resistor. It has no loop, so it starts with the supply.
xbias_p vb vb vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbias_n vb vdd vss vss sg13_lv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* holds vb while the tail switches: 150 fF against a few fF of gate-drain coupling
* To ground, not to vdd: tied to vdd it carried vb up with the supply ramp, and the NMOS took
* 20 ns to pull it down, so the first decisions after power-up had no tail current.
xcvb vb vss cap_cmim w=10u l=10u

* preamp tail: 40 times the bias
* The switch sits below the source, so vb sees only the drain edge of xcs.
xcs vc vb vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xsw tail tgate vc vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* A quarter of the bias in reset keeps the tail near its evaluation level; without it the
* pair's source capacitance delays the first integration by about 0.4 ns at ss_cold.
xkeep tail vb vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* input pair
* A tail that limits the current keeps the pair's overdrive, and so its gain, the same
* from 0.45 V to 2 mV of common mode. The bulk at vdd lifts the tail by about 50 mV at the
* LSB common mode, which keeps the pair saturated while the second stage samples it.
xinp pren inp tail vdd sg13_lv_pmos w=12u l=0.2u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xinn prep inn tail vdd sg13_lv_pmos w=12u l=0.2u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u

* preamp reset
* Wide enough to empty prep and pren before dn and dp precharge; the second stage otherwise
* conducts against the precharge.
xrstp prep clkb vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xrstn pren clkb vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* second stage
* L = 0.5 um gives a low threshold, so dn and dp fall while the preamp outputs are at
* 0.2 to 0.45 V, below the level where the pair leaves saturation at the LSB common mode.
* 8 um samples early enough that the preamp gain at 2.3 mV is within 60% of the gain at
* 0.45 V at ff_hot, where 6 um left 90%; its own offset is about 0.5 mV at the input.
xmip dn prep vss vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmin dp pren vss vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xpre_dn dn clkd vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpre_dp dp clkd vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* latch inputs, which are also its tail
* They start to conduct in weak inversion, where the difference of dn and dp steers most
* of the latch current, so the latch's own mismatch is divided by about 30. 24 um keeps
* their resistance small against the cross PMOS at the metastable point: 16 um cost 4 ps
* of tau at ss_cold, 32 um saved 1 ps for 1 pJ more a decision in the second stage.
xpa xa dn vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xpb xb dp vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u

* cross-coupled pair
* At ss, 1.08 V and -40 C the metastable point sits within 80 mV of both thresholds. NMOS at
* L = 0.3 um has the lowest threshold for its capacitance, PMOS is at minimum length.
xcrpa la lb xa vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xcrpb lb la xb vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xcrna la lb vss vss sg13_lv_nmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xcrnb lb la vss vss sg13_lv_nmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* latch reset, low while clkc is low
xrla la clkr vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrlb lb clkr vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrxa xa clkr vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrxb xb clkr vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* tail gate: on while clkc is high and neither output has risen
* Straight from clkc, two stages earlier than the buffered clock: at ss_cold and the MSB
* common mode the preamp is starved of headroom, and those 130 ps come off DL.
* Once the latch has decided, the preamp outputs stop short of vdd, which saves 6 uW at tt.
* Cut on dn or dp instead, the tail switch kicked the latch at a fixed time and bent the
* decision times of small residues off the tau ln(1/r) line.
xnr_p1 nr1 outp vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnr_p2 nr outn nr1 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnr_n1 nr outp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnr_n2 nr outn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtg_n1 tgate clkc tg1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtg_n2 tg1 nr vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtg_p1 tgate clkc vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtg_p2 tgate nr vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output buffers, low in reset, small to load the latch nodes little
xbla_n oba la vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbla_p oba la vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xblb_n obb lb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xblb_p obb lb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoutp_n outp oba vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoutp_p outp oba vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoutn_n outn obb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoutn_p outn obb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends comparator
