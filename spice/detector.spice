* detector: ready and decision steered into regenerating latches in a window after DL, held until the next evaluation
.subckt detector outp outn dl clkc rdy bit vdd vss

* DL buffer
xdlb_n dlb dl vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xdlb_p dlb dl vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* window: from DL's rise to the fall of one latch-like stage on DL
* The stage slows down with the latch over the corners, and the latches' tails come on as it
* falls, so the boundary stays 3.6 to 4.8 latch tau after DL over the corners, drawn and
* extracted (capture bench: 211, 123 and 68 ps at ss_cold, tt and ff_hot). The window was
* first three stages from dlb into a NOR, which put the boundary 5 to 7 tau after DL, and each
* stage's wire moved it by another 40 to 50 ps at ss_cold once drawn.
xw1 dl w1 vdd vss detector_stage

* clear, low while clkc is high and DL has not come
xclr_n1 clrb clkc clr1 vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xclr_n2 clr1 dlb vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xclr_p1 clrb clkc vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclr_p2 clrb dlb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* arm: the latches' tails, set as w1 falls and the window closes, and held until the clear
* Only the clear resets it, so neither clkc's fall nor DL's fall reaches the captures.
xarm_p1 arm w1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xarm_p2 arm armb vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xarm_n1 arm w1 arm1 vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xarm_n2 arm1 armb vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xarmb_p1 armb clrb vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xarmb_p2 armb arm vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xarmb_n1 armb clrb armb1 vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xarmb_n2 armb1 arm vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* low-threshold inverters, high only while an output is clearly low
* Both outputs sit near vdd/2 at the latch's metastable point, where these are already low,
* so neither condition holds there. The L = 0.3 um NMOS and the long PMOS put the switching
* point near 0.35 V.
xplo_n plo outp vss vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xplo_p plo outp vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnlo_n nlo outn vss vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnlo_p nlo outn vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* conditions: an output high with the other clearly low, in both polarities
xcp_n1 cpb outp cp1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcp_n2 cp1 nlo vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcp_p1 cpb outp vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xcp_p2 cpb nlo vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xcpo_n cp cpb vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xcpo_p cp cpb vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xcn_n1 cnb outn cn1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcn_n2 cn1 plo vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcn_p1 cnb outn vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xcn_p2 cnb plo vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xcno_n cn cnb vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xcno_p cn cnb vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* one capture a side; its set output rises when its condition held in the window
xcapp cp cpb dl w1 arm setp vdd vss detector_capture
xcapn cn cnb dl w1 arm setn vdd vss detector_capture

* the clear, high while clkc is high and DL has not come
xclri_n clr clrb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclri_p clr clrb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ready: either capture set, and not in the clear
* The clear takes rdy and bit low three gates after clkc rises, before the latches have emptied.
xrdb_n1 rdy_b setp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrdb_n2 rdy_b setn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrdb_p1 rdb1 setp vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xrdb_p2 rdy_b setn rdb1 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xrdy_n1 rdy rdy_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrdy_n2 rdy clr vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrdy_p1 rdy1 rdy_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrdy_p2 rdy clr rdy1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* decision: the p side's capture set, and not in the clear; a dummy gate on setn
xbib_n bit_b setp vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbib_p bit_b setp vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdmy_n vss setn vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdmy_p vdd setn vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbit_n1 bit bit_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbit_n2 bit clr vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbit_p1 bit1 bit_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbit_p2 bit clr bit1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends detector

* capture of one condition: the condition steers a loaded pair while the window is open, and
* a cross-coupled pair on its own tail regenerates from there and holds until arm falls
.subckt detector_capture in inb dl open arm set vdd vss

* steering pair on the window's tail, on while DL is high and open has not fallen
* Both polarities of the condition drive it, so an absent condition pulls b as hard as a
* present one pulls a. The pair and its tail are twice their first widths, and the loads
* below weaker: with a 0.3 um pair on a 1 um tail the window moved b by only 10 to 20 mV
* against 0.35 um loads, so an absent condition set the capture in 7 of 20 mismatch draws at
* ss_cold (detector alone on the recorded latch edges; a wrong bit with rdy high in the
* converter). At these widths, with the precharge below, none of 60 at each of ss_cold, tt
* and ff_hot did (drawn and extracted).
xin_a a in sa vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xin_b b inb sa vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xin_t1 sa dl st vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin_t2 st open vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cross pair and tail
* Minimum-length NMOS: the loads keep the common mode at 0.75 to 0.9 V while the pair
* regenerates, well above its threshold at ss and -40 C, so the short device is the fastest.
* On a 0.7 um tail 1.5 um gave 38 ps at ss_cold, 1.2 um on 0.6 um gave 40 ps (schematic).
xcr_a a b t vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcr_b b a t vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xtail t arm vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u

* loads, on until either node is clearly low, then weak cross keepers alone
* The loads hold the common mode up, so the pair never sits with both nodes near 0.5 V, where
* at ss and -40 C neither an NMOS nor a PMOS conducts. Off once split, the latch holds
* with no current until the clear. At 0.2 um they no longer hold the steering back.
xld_a a ldg vdd vdd sg13_lv_pmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xld_b b ldg vdd vdd sg13_lv_pmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xkp_a a b vdd vdd sg13_lv_pmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xkp_b b a vdd vdd sg13_lv_pmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
* precharge, on through the window, where it is what the steering works against
* At 0.8 um it undid the steering between the window's close and arm's rise, so a condition
* present through the window was lost in 1 of 60 mismatch draws at ss_cold (detector alone
* on the recorded latch edges); at 0.4 um none was, and the clear still empties the low node
* before the next DL.
xpc_a a arm vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xpc_b b arm vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* split gate: ldg = nand(a, b) with a low threshold
xlg_n1 ldg a lg1 vss sg13_lv_nmos w=0.2u l=0.3u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xlg_n2 lg1 b vss vss sg13_lv_nmos w=0.2u l=0.3u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xlg_p1 ldg a vdd vdd sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlg_p2 ldg b vdd vdd sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* set: a clearly low, from an inverter beside the latch with the same threshold, so that a and
* b carry no wire beyond the capture; the same inverter unloaded on b
* A capture still at its common mode (0.75 to 0.9 V) reads as not set. On the first drawn
* detector a and b ran to the output gates in the middle of the cell and carried 8 fF of wire
* each, which took tau_c from 39 to 65 ps at ss_cold.
xset_n set a vss vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xset_p set a vdd vdd sg13_lv_pmos w=0.2u l=0.3u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xsdb_n unset b vss vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsdb_p unset b vdd vdd sg13_lv_pmos w=0.2u l=0.3u as=0.068p ad=0.068p ps=1.08u pd=1.08u
.ends detector_capture

* window stage: an inverter loaded like a latch node
* The NMOS is 2.4 times the PMOS: w1 carries 5.7 fF of wire under the captures' tails once
* drawn, and the stronger steering holds the boundary later for the same window, so the stage
* is made fast to keep the residue resolving by DL inside its window (placement, extracted).
.subckt detector_stage in out vdd vss
xn out in vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xp out in vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xloadn vss out vss vss sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
xloadp vdd out vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends detector_stage
