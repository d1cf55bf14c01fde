* cdac: one side of the top-plate-sampled monotonic CDAC, bottom plates driven from VREF
.subckt cdac top sw6 sw5 sw4 sw3 sw2 sw1 sw0 vref vdd vss

* Every NMOS driver gives its bit about the same time constant. A step pulls the bottom
* plates still at VREF down by up to 0.5 V through the array, and their PMOS, with only VREF
* of gate drive, pull them back. That recovery is the tail of the settling. The PMOS also
* hold the plates while the input charges the array, so they sit in the tracking loop with
* the switch and the 50 ohm source. At half of bit 6's width a unit they left 90 uV of a
* full-scale step at ss_cold, three times more.
* cw_bottom* are estimated plate and wire loads, 5% of each capacitor.

* 64 units
* Bit 6 switches first and never holds its plate against a step, so its PMOS keeps the width
* that tracking needs and its buffer stays within the 10 fF the register drives.
xbuf6_n swb6 sw6 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbuf6_p swb6 sw6 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdrv6_n bottom6 swb6 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xdrv6_p bottom6 swb6 vref vref sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xcap6 top bottom6 cdac_c64
cw_bottom6 bottom6 vss 128f

* 32 units
* The PMOS of bits 5 to 0 hold their plates against the larger steps, at 2 um a unit, twice
* bit 6's: the MSB-1 step settled in 2.36 ns at ss_cold at 1 um a unit and in 1.68 ns at 2 um.
* Their buffers are doubled with them.
xbuf5_n swb5 sw5 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbuf5_p swb5 sw5 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdrv5_n bottom5 swb5 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xdrv5_p bottom5 swb5 vref vref sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xcap5 top bottom5 cdac_c32
cw_bottom5 bottom5 vss 64f

* 16 units
xbuf4_n swb4 sw4 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuf4_p swb4 sw4 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdrv4_n bottom4 swb4 vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdrv4_p bottom4 swb4 vref vref sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xcap4 top bottom4 cdac_c16
cw_bottom4 bottom4 vss 32f

* 8 units
xbuf3_n swb3 sw3 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuf3_p swb3 sw3 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdrv3_n bottom3 swb3 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xdrv3_p bottom3 swb3 vref vref sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xcap3 top bottom3 cdac_c8
cw_bottom3 bottom3 vss 16f

* 4 units
xbuf2_n swb2 sw2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuf2_p swb2 sw2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdrv2_n bottom2 swb2 vss vss sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
xdrv2_p bottom2 swb2 vref vref sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcap2 top bottom2 cdac_c4
cw_bottom2 bottom2 vss 8f

* 2 units
xbuf1_n swb1 sw1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuf1_p swb1 sw1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdrv1_n bottom1 swb1 vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xdrv1_p bottom1 swb1 vref vref sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcap1 top bottom1 cdac_c2
cw_bottom1 bottom1 vss 4f

* 1 unit
xbuf0_n swb0 sw0 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuf0_p swb0 sw0 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdrv0_n bottom0 swb0 vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xdrv0_p bottom0 swb0 vref vref sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcap0 top bottom0 cdac_unit
cw_bottom0 bottom0 vss 2f

* terminal unit, never switched
* Sized with the top-plate parasitic (about 20 fF at tt) for T + P = 0.64 unit, the middle
* of the 0.29 to 1.0 unit window that keeps full scale within 1.80 to 1.81 Vppd.
xterminal top vss cap_cmim w=1.9u l=1.9u

* half of the reference decoupling, 0.5 pF
* Kept small on purpose. Each step draws its charge through the 50 ohm source, and a large
* decoupling only stretches the recovery: with 4 pF a side VREF sagged 43 mV and came back
* with about 0.6 ns, which set the MSB-1 step's 2.94 ns at ss_cold. At 0.5 pF it sags 83 mV
* and recovers as fast as the PMOS do. We keep this much at each half for the drawn VREF
* route, whose resistance is not modelled yet. It costs 0.09 ns against none.
xdecouple vref vss cap_cmim w=18.2u l=18.2u

* top-plate routing, estimate: 100 um at 0.1 fF/um
* The straps inside the array couple mostly to bottom plates and count in the bit weights.
cw_top top vss 10f
.ends cdac

* unit capacitor, 40 fF (1.5 fF/um2 and 40 aF/um of perimeter)
.subckt cdac_unit top bottom
xcap top bottom cap_cmim w=5.11u l=5.11u
.ends cdac_unit

* binary groups of separate units
.subckt cdac_c2 top bottom
xa top bottom cdac_unit
xb top bottom cdac_unit
.ends cdac_c2

.subckt cdac_c4 top bottom
xa top bottom cdac_c2
xb top bottom cdac_c2
.ends cdac_c4

.subckt cdac_c8 top bottom
xa top bottom cdac_c4
xb top bottom cdac_c4
.ends cdac_c8

.subckt cdac_c16 top bottom
xa top bottom cdac_c8
xb top bottom cdac_c8
.ends cdac_c16

.subckt cdac_c32 top bottom
xa top bottom cdac_c16
xb top bottom cdac_c16
.ends cdac_c32

.subckt cdac_c64 top bottom
xa top bottom cdac_c32
xb top bottom cdac_c32
.ends cdac_c64
