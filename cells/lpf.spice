* Third-order loop filter
.subckt lpf vctrl vtune step1 step0 preset vdd vss

* tap decode
xstep0 step0b step0 vdd vss sg13g2_inv_1
xstep1 step1b step1 vdd vss sg13g2_inv_1
xdec1 sel1b step0 step1b vdd vss sg13g2_nand2_1
xdec2 sel2b step1 step0b vdd vss sg13g2_nand2_1
xdec3 sel3b step1 step0 vdd vss sg13g2_nand2_1
xsel1 sel1 sel1b vdd vss sg13g2_inv_1
xsel2 sel2 sel2b vdd vss sg13g2_inv_1
xsel3 sel3 sel3b vdd vss sg13g2_inv_1

* zero resistor
xr1 vctrl tap3 vss rppd w=1u l=30.87u b=0 ; 8 k, the whole R at step 3
xr2 tap3 tap2 vss rppd w=1u l=4.4u b=0 ; 1.2 k, 9.2 k at step 2
xr3 tap2 tap1 vss rppd w=1u l=7.9u b=0 ; 2.1 k, 11.3 k at step 1
xr4 tap1 zero vss rppd w=1u l=18.02u b=0 ; 4.7 k, 16 k at step 0

* tap switches
xm1 tap1 sel1 zero vss sg13_lv_nmos w=30u l=0.13u ng=6 as=6.45p ad=6.45p ps=37.58u pd=37.58u ; about 60 ohm at tt with xm2, under 1.2% of R at ss
xm2 tap1 sel1b zero vdd sg13_lv_pmos w=60u l=0.13u ng=12 as=12.15p ad=12.15p ps=69.86u pd=69.86u ; PMOS half for the top of the range
xm3 tap2 sel2 zero vss sg13_lv_nmos w=30u l=0.13u ng=6 as=6.45p ad=6.45p ps=37.58u pd=37.58u ; same as xm1
xm4 tap2 sel2b zero vdd sg13_lv_pmos w=60u l=0.13u ng=12 as=12.15p ad=12.15p ps=69.86u pd=69.86u ; same as xm2
xm5 tap3 sel3 zero vss sg13_lv_nmos w=30u l=0.13u ng=6 as=6.45p ad=6.45p ps=37.58u pd=37.58u ; same as xm1
xm6 tap3 sel3b zero vdd sg13_lv_pmos w=60u l=0.13u ng=12 as=12.15p ad=12.15p ps=69.86u pd=69.86u ; same as xm2

* capacitors
xc1a zero vss cap_cmim w=78.8u l=78.8u ; C1 in four plates, trimmed for switch junctions on zero
xc1b zero vss cap_cmim w=78.8u l=78.8u ; C1
xc1c zero vss cap_cmim w=78.8u l=78.8u ; C1
xc1d zero vss cap_cmim w=78.8u l=78.8u ; C1
xc2 vctrl vss cap_cmim w=21.55u l=21.55u ; C2 0.7 pF
xr5 vctrl vtune vss rppd w=1u l=38.65u b=0 ; R3 10 k
xc3 vtune vss cap_cmim w=14.1u l=14.1u ; C3 0.3 pF

* preset ladder
* The ladder's Thevenin resistance Rp, with its enable switches and the preset switch, is 1.49 k at tt
* (1.32 k at ff, 1.68 k at ss). Rp is rppd like R, so Rp/R stays at 0.092 to 0.094 and the trim step is
* Itest (R + Rp), not Itest R.
xpreset presetb preset vdd vss sg13g2_inv_1
xm7 ladtop presetb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=8.35p ad=8.35p ps=48.34u pd=48.34u ; small against 4 k, ladder off without preset
xr6 ladtop vp vss rppd w=1u l=15.3u b=0 ; 4 k
xr7 vp ladbot vss rppd w=1u l=8.25u b=0 ; 2.2 k, VP at 0.354 of the supply, 0.40 V at 1.14 V and 0.45 V at 1.26 V
xm8 ladbot preset vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=4.55p ad=4.55p ps=26.82u pd=26.82u ; small against 2.2 k, since its spread over corners moves VP
xm9 zero preset vp vss sg13_lv_nmos w=40u l=0.13u ng=8 as=8.35p ad=8.35p ps=48.34u pd=48.34u ; preset switch, 37 to 96 ohm over the corners and crossings, under 0.6% of R at step 0

* wire loads
* The filter sits between the pump on its left and the ring on its right, with C1 as two by two plates, C2,
* R1 and R3 in a strip along the top, the tap chain and decode down the left edge and C3 at the ring. Lengths
* are from that floorplan, on Metal2 or Metal3 at 0.2 fF/um like the pump's. The pump's output run is in the
* pump.
xwire_vctrl vctrl vss cparasitic c=22f ; 110 um at 0.2 fF/um, pump edge past C2 and R1 to R3
xwire_vtune vtune vss cparasitic c=6f ; 30 um at 0.2 fF/um, C3 to the ring's V-to-I
xwire_zero zero vss cparasitic c=32f ; 160 um at 0.2 fF/um, over the four C1 plates to the tap and preset switches
xwire_tap1 tap1 vss cparasitic c=4f ; 20 um at 0.2 fF/um
xwire_tap2 tap2 vss cparasitic c=4f ; 20 um at 0.2 fF/um
xwire_tap3 tap3 vss cparasitic c=4f ; 20 um at 0.2 fF/um
xwire_step1 step1 vss cparasitic c=12f ; 60 um at 0.2 fF/um, branch from the logic
xwire_step0 step0 vss cparasitic c=12f ; 60 um at 0.2 fF/um, branch from the logic
xwire_preset preset vss cparasitic c=12f ; 60 um at 0.2 fF/um, from the logic
xwire_step1b step1b vss cparasitic c=2f ; 10 um at 0.2 fF/um
xwire_step0b step0b vss cparasitic c=2f ; 10 um at 0.2 fF/um
xwire_sel1 sel1 vss cparasitic c=8f ; 40 um at 0.2 fF/um, decode to the tap switches
xwire_sel2 sel2 vss cparasitic c=8f ; 40 um at 0.2 fF/um
xwire_sel3 sel3 vss cparasitic c=8f ; 40 um at 0.2 fF/um
xwire_sel1b sel1b vss cparasitic c=8f ; 40 um at 0.2 fF/um
xwire_sel2b sel2b vss cparasitic c=8f ; 40 um at 0.2 fF/um
xwire_sel3b sel3b vss cparasitic c=8f ; 40 um at 0.2 fF/um
xwire_presetb presetb vss cparasitic c=4f ; 20 um at 0.2 fF/um
xwire_ladtop ladtop vss cparasitic c=2f ; 10 um at 0.2 fF/um
xwire_vp vp vss cparasitic c=4f ; 20 um at 0.2 fF/um, ladder tap to the preset switch
xwire_ladbot ladbot vss cparasitic c=2f ; 10 um at 0.2 fF/um

.ends lpf
