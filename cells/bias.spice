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
xm11 ibias_cp pgate vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.06p ad=1.06p ps=7.06u pd=7.06u ; 10 uA to the pump
xm12 ibias_vco pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=4 as=1.82p ad=1.82p ps=11.82u pd=11.82u ; 20 uA to the oscillator

.ends bias
