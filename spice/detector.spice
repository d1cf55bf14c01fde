* detector: skewed ready gates on the latch outputs, captured on DL
.subckt detector outp outn dl clkc rdy bit vdd vss

* clock buffers
xdlb_n dlb dl vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xdlb_p dlb dl vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xclkb_n clkb clkc vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xclkb_p clkb clkc vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclkr_n clkr clkb vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xclkr_p clkr clkb vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* low-threshold inverters, high only while an output is clearly low
* Both outputs sit near vdd/2 at the latch's metastable point, where these
* are already low, so neither side can be captured there. The L = 0.3 um NMOS
* has the lower threshold and the long PMOS is weak, which puts the switching
* point at 0.35 V at tt and between 0.29 and 0.41 V at the corners.
xplo_n plo outp vss vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xplo_p plo outp vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnlo_n nlo outn vss vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnlo_p nlo outn vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* one capture for each decision: outp high with outn clearly low, and the reverse
xcapp outp nlo dlb clkr setp vdd vss detector_capture
xcapn outn plo dlb clkr setn vdd vss detector_capture

* ready
xrdy_n1 rdy_b setp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrdy_n2 rdy_b setn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrdy_p1 rdm setp vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xrdy_p2 rdy_b setn rdm vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xrdo_n rdy rdy_b vss vss sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
xrdo_p rdy rdy_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* decision, with a dummy gate on setn to load both captures alike
xbit_n bit_b setp vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbit_p bit_b setp vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbio_n bit bit_b vss vss sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
xbio_p bit bit_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdmy_n vss setn vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdmy_p vdd setn vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends detector

* capture of one decision: set_b is precharged while clkr is low, pulled low
* while out and clear are high and DL is low, and held while DL is high
.subckt detector_capture out clear dlb clkr set vdd vss
xev1 set_b out ev1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xev2 ev1 clear ev2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xev3 ev2 dlb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpre set_b clkr vdd vdd sg13_lv_pmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xset_n set set_b vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xset_p set set_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* hold loop
* Its pull-up is strong only while DL is high, so the stack sets set_b without
* a fight, and a weak one covers leakage before that. The foot of its
* pull-down is clocked so that the precharge does not fight it. Only set
* drives anything outside the loop (the ready gate and one small inverter),
* which keeps the loop fast when DL closes on a half-set node.
xfb_pw set_b set vdd vdd sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfb_p1 fbp set vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xfb_p2 set_b dlb fbp vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xfb_n1 set_b set fbn vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xfb_n2 fbn clkr vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends detector_capture
