* deadline: copy of the second stage on the preamp outputs, latch-like chain to DL
.subckt deadline prep pren clkc dl vdd vss

* clock buffers
xclkb_n clkb clkc vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclkb_p clkb clkc vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xclkr_n clkr clkb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclkr_p clkr clkb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* st precharges two stages after the comparator's preamp resets, once the start gate is off,
* and en resets one stage after that, once its PMOS copy is off. On one edge they drew
* 60 fJ a cycle through the start gate and the en reset.
xclk3_n clk3 clkr vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xclk3_p clk3 clkr vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclkp_n clkp clk3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclkp_p clkp clk3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xclke_n clke clkp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclke_p clke clkp vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* start gate, a scaled copy of the comparator's second stage
* st falls like dn and dp, driven by whichever preamp output rises first (a full-scale
* input leaves the other one flat). xstl stands for the latch inputs' gate load on dn.
xms_p st prep vss vss sg13_lv_nmos w=2.5u l=0.5u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xms_n st pren vss vss sg13_lv_nmos w=2.5u l=0.5u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xpre_st st clkp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstl vdd st vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* latch input copy: starts the chain as the latch inputs start to conduct
* A weak device into a few fF follows the slow fall of dn at ss and the MSB common mode,
* where the latch inputs also turn on slowly; a strong one fired DL too late there.
xen_p en st vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xen_r en clke vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xen_load vss en vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* chain to DL, an odd number of inversions from start so that DL is low in reset
* One stage here and the detector's window stage make the latch-like delay. The
* detector's boundary lies 3.6 to 4.8 latch tau after DL, so the chain that once held seven stages
* here keeps one (three left 0.05 to 0.09 mV resolving at ss_cold on the schematic).
x1 en s1 vdd vss deadline_stage

* DL driver: its width trims the placement in steps of a few ps. 0.35 um with the detector's
* stronger steering: 0.3 um left 0.05 to 0.13 mV resolving by DL at tt, and 0.4 um 1.0 to
* 1.7 mV at ff_hot (placement, extracted netlists edited to each width).
xdl_n dl s1 vss vss sg13_lv_nmos w=0.35u l=0.13u as=0.119p ad=0.119p ps=1.38u pd=1.38u
xdl_p dl s1 vdd vdd sg13_lv_pmos w=0.35u l=0.13u as=0.119p ad=0.119p ps=1.38u pd=1.38u

.ends deadline

* one chain stage: an inverter loaded like a latch node
* Minimum-length devices are used on purpose. They slow down at ss and -40 C
* more than the longer ones would, which keeps the chain closer to the latch's tau.
.subckt deadline_stage in out vdd vss
xn out in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp out in vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* hold PMOS drain and output inverter gate
xhold out vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xloadn vss out vss vss sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
xloadp vdd out vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends deadline_stage
