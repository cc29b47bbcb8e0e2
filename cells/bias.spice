* Beta multiplier bias
.subckt bias en ibias_cp ibias_vco vdd vss

* enable
xinv enb en vdd vss sg13g2_inv_1

* core
xm1 ncore ncore vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; near weak inversion, so the current rises with temperature
xm2 pgate ncore nres vss sg13_lv_nmos w=8u l=1u ng=4 as=1.82p ad=1.82p ps=11.82u pd=11.82u ; four times xm1
xr1 nres vss vss rppd w=1u l=38.5u b=0 ; sets 10 uA at tt
xm3 ncore pgate vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.06p ad=1.06p ps=7.06u pd=7.06u ; 1 um keeps the gate small for a fast start
xm4 pgate pgate vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.06p ad=1.06p ps=7.06u pd=7.06u ; same as xm3

* disable
xm5 pgate en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulls the mirror off
xm6 ncore enb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the core gate low

* start-up
xm7 start enb vdd vdd sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak pull-up, loses to xm8 once the core runs
xm8 start ncore vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; strong enough to pull start low at ff and -40 C
xm9 start enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; keeps start-up off when disabled
xm10 pgate start ncore vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; injects current into the core diode

* outputs
xm11 ibias_cp pgate vdd vdd sg13_lv_pmos w=1.2u l=1u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; 3 uA rising share of the pump current
xm11c ibias_cp ctat vdd vdd sg13_lv_pmos w=2.8u l=1u ng=2 as=0.742p ad=0.742p ps=5.46u pd=5.46u ; 7 uA falling share, the sum is nearly flat
xm12 ibias_vco ctat vdd vdd sg13_lv_pmos w=31.2u l=1u ng=24 as=7.176p ad=7.176p ps=53.8u pd=53.8u ; 78 uA falling share of the oscillator's fixed current
xm12r ibias_vco pgate vdd vdd sg13_lv_pmos w=4.8u l=1u ng=6 as=1.104p ad=1.104p ps=9.2u pd=9.2u ; 12 uA rising share, which sets the ring's drift over temperature

* falling current
* Vgs of a device near weak inversion, forced across a resistor, falls about 28% from -40 to 125 C.
xmfeed vgs_drain pgate vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 5 uA from the core keeps xmvgs near weak inversion
xmvgs vgs_drain vgs vss vss sg13_lv_nmos w=7u l=1u ng=2 as=1.33p ad=1.19p ps=10.4u pd=7.4u ; width sets the slope over temperature
xmfollow ctat vgs_drain vgs vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the resistor, closes the loop on xmvgs
xrctat vgs vss vss rppd w=0.5u l=48u b=0 ; about 25 kohm, 10 uA at tt
xmctat ctat ctat vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.06p ad=1.06p ps=7.06u pd=7.06u ; mirror input for the falling current
xcctat vgs_drain vss cap_cmim w=5u l=5u ; about 40 fF, keeps the local loop stable
xmctat_off vgs_drain enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the follower off when disabled

* wire loads
* The bias block sits under the PFD, beside the filter's lower left corner. ibias_cp runs up past the PFD to the
* pump, and ibias_vco under the filter to the ring's reference. Lengths are from that floorplan, on Metal2 or
* Metal3 at 0.2 fF/um like the pump's.
xwire_ibias_cp ibias_cp vss cparasitic c=16f ; 80 um at 0.2 fF/um, to the pump
xwire_ibias_vco ibias_vco vss cparasitic c=64f ; 320 um at 0.2 fF/um, to the ring
xwire_en en vss cparasitic c=8f ; 40 um at 0.2 fF/um, from the logic
xwire_enb enb vss cparasitic c=4f ; 20 um at 0.2 fF/um
xwire_pgate pgate vss cparasitic c=6f ; 30 um at 0.2 fF/um, core mirror to the outputs and the feed
xwire_ctat ctat vss cparasitic c=6f ; 30 um at 0.2 fF/um, falling-current mirror to the outputs
xwire_ncore ncore vss cparasitic c=2f ; 10 um at 0.2 fF/um
xwire_nres nres vss cparasitic c=2f ; 10 um at 0.2 fF/um
xwire_start start vss cparasitic c=2f ; 10 um at 0.2 fF/um
xwire_vgs_drain vgs_drain vss cparasitic c=2f ; 10 um at 0.2 fF/um
xwire_vgs vgs vss cparasitic c=2f ; 10 um at 0.2 fF/um

.ends bias
