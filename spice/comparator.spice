* comparator: PMOS-input integrating preamp into a double-tail latch
.subckt comparator inp inn clkc outp outn prep pren vdd vss

* clock buffer for the preamp
xclkb_n clkb clkc vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclkb_p clkb clkc vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* latch enable
* The latch tail turns on once either preamp output has left its reset level,
* not at a fixed delay after clkc. Enabled earlier, the latch regenerates on
* its own mismatch before the preamp has gain; enabled later, the pull-ups
* xlinp/xlinn are already off at the LSB common mode and the decision follows
* their gate-drain feedthrough, which inverts it. Two stacks with prep and
* pren swapped load both preamp outputs alike.
xstarta_p stack_a prep vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xstartb_p latch_en_n pren stack_a vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xstartc_p stack_b pren vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xstartd_p latch_en_n prep stack_b vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* weak against the stacks: trips at 0.15 to 0.55 V of prep, slow to fast corner
xstart_n latch_en_n clkc vss vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xen_n latch_en latch_en_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xen_p latch_en latch_en_n vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* preamp tail: narrow, so the pair stays near weak inversion at the LSB
* common mode and keeps its gain there
xtail tail clkb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* input pair, wide for gain at low current density; 10 fF a side in reset
xinp pren inp tail tail sg13_lv_pmos w=12u l=0.2u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xinn prep inn tail tail sg13_lv_pmos w=12u l=0.2u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u

* preamp reset
xrstp prep clkb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrstn pren clkb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* integration capacitors, 4 fF, which set the preamp slope at the LSB common mode
xcintp prep vss cap_cmim w=1.6u l=1.6u
xcintn pren vss cap_cmim w=1.6u l=1.6u

* latch tail
xltail tl latch_en vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* cross-coupled pair
* At ss, 1.08 V the metastable point sits in weak inversion. NMOS at 0.3 um
* has a lower threshold than at 0.13 um and carries several times the current,
* so these sizes give the most metastable current for the node capacitance.
xcrnn ln lp tl vss sg13_lv_nmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xcrnp lp ln tl vss sg13_lv_nmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xcrpn ln lp vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xcrpp lp ln vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* latch inputs, which also hold the latch high in reset; wide enough that the
* preamp, not the latch mismatch, sets the decision
xlinp ln prep vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xlinn lp pren vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u

* output inverters, low in reset, kept small to load the latch nodes little
xoutp_n outp ln vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoutp_p outp ln vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoutn_n outn lp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoutn_p outn lp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads, estimated
cw_prep prep vss 2f
cw_pren pren vss 2f
cw_ln ln vss 1.5f
cw_lp lp vss 1.5f
.ends comparator
