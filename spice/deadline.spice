* deadline: start gate on the preamp outputs, latch-like chain to DL, slow tail to DONE
.subckt deadline prep pren clkc dl done vdd vss

* clock buffers
xclkb_n clkb clkc vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclkb_p clkb clkc vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xclkr_n clkr clkb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclkr_p clkr clkb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* start gate, a half-size copy of the comparator's latch enable
* The node is held high through two series stacks of swapped order, so prep and
* pren see the same load. Either output rising turns both stacks off, which
* fires the gate on the first preamp output to cross, as it must with a
* full-scale input where the other output stays flat.
xpua1 pua prep vdd vdd sg13_lv_pmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
xpua2 start pren pua vdd sg13_lv_pmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
xpub1 pub pren vdd vdd sg13_lv_pmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
xpub2 start prep pub vdd sg13_lv_pmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
* weak against the stacks, as the comparator's, so both trip at the same preamp level
xstart_n start clkr vss vss sg13_lv_nmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* enable inverter and latch tail gate at quarter size, to save power
* The start node gets the missing quarter of the inverter's gate as a dummy.
xen_n en start vss vss sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
xen_p en start vdd vdd sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
xen_cn vss start vss vss sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
xen_cp vdd start vdd vdd sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
xen_load vss en vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* chain to DL, an odd number of inversions from start so that DL is low in reset
x1 en s1 vdd vss deadline_stage
x2 s1 s2 vdd vss deadline_stage
x3 s2 s3 vdd vss deadline_stage
x4 s3 s4 vdd vss deadline_stage
x5 s4 s5 vdd vss deadline_stage

* DL driver, narrower than a stage: its width trims the placement in steps of a few ps
xdl_n dl s5 vss vss sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
xdl_p dl s5 vdd vdd sg13_lv_pmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
* wire to the detector (estimate)
cw_dl dl vss 1f

* slow tail to DONE, entered through a small inverter to keep DL light
xd0_n d0 dl vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xd0_p d0 dl vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd1_n d1 d0 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xd1_p d1 d0 vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd2_n d2 d1 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xd2_p d2 d1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdone_n done d2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdone_p done d2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends deadline

* one chain stage: an inverter loaded like a latch node
* Minimum-length devices are used on purpose. They slow down at ss and -40 C
* more than the longer ones would, which keeps the chain closer to the latch's tau.
.subckt deadline_stage in out vdd vss
xn out in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp out in vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* hold PMOS drain, output inverter gate, wire (estimate)
xhold out vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xloadn vss out vss vss sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
xloadp vdd out vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
cw_out out vss 0.75f
.ends deadline_stage
