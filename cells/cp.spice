* Current-steering charge pump
.subckt cp up upb dn dnb code4 code3 code2 code1 code0 step1 step0 hold test ibias out vdd vss

* control gating
xhold holdb hold vdd vss sg13g2_inv_1
xtest testb test vdd vss sg13g2_inv_1
xstep0 step0b step0 vdd vss sg13g2_inv_1
xstep1 step1b step1 vdd vss sg13g2_inv_1

* Gate up and down through the same cell types, so both paths have equal delay. Test overrides hold.
xupon upon upb hold testb vdd vss sg13g2_o21ai_1
xupoff upoff up holdb test vdd vss sg13g2_a21oi_1
xdnon dnon dnb hold vdd vdd vss sg13g2_o21ai_1
xdnoff dnoff dn holdb vss vdd vss sg13g2_a21oi_1

* bias input
xm1 ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=4 as=0.91p ad=0.91p ps=6.82u pd=6.82u ; 10 uA receiver diode, same density as the bias bench load
xm2 pbias ibias vss vss sg13_lv_nmos w=3.49u l=1u ng=4 as=0.794p ad=0.794p ps=6.183u pd=6.183u ; ratio set for a 12.5 uA step unit at tt
xm3 pbias pbias vdd vdd sg13_lv_pmos w=16u l=2u ng=8 as=3.34p ad=3.34p ps=21.34u pd=21.34u ; 2 um against output conductance

* gain step legs
xm4 stepa pbias vdd vdd sg13_lv_pmos w=20u l=2u ng=10 as=4.1p ad=4.1p ps=26.1u pd=26.1u ; 12.5 uA unit, always on
xm5 stepb pbias vdd vdd sg13_lv_pmos w=20u l=2u ng=10 as=4.1p ad=4.1p ps=26.1u pd=26.1u ; one unit with step0
xm6 stepc pbias vdd vdd sg13_lv_pmos w=40u l=2u ng=20 as=7.9p ad=7.9p ps=49.9u pd=49.9u ; two units with step1
xm7 casb vss stepa vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.06p ad=1.06p ps=7.06u pd=7.06u ; always on, same drop as the switched legs
xm8 casb step0b stepb vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.06p ad=1.06p ps=7.06u pd=7.06u ; small against the leg drop
xm9 casb step1b stepc vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=1.82p ad=1.82p ps=11.82u pd=11.82u ; twice the unit switch

* code reference
xm10 casb casb nstep vss sg13_lv_nmos w=16u l=0.5u ng=8 as=3.34p ad=3.34p ps=21.34u pd=21.34u ; same density as the code cascodes, so leg drains sit at nstep
xm11 nstep nstep vss vss sg13_lv_nmos w=32u l=1u ng=16 as=6.38p ad=6.38p ps=40.38u pd=40.38u ; 16 units, so the code for 2.6 MHz lands at 13 to 24 over the corners

* binary code legs, one unit is a sixteenth of the step current
xm12 code0a nstep vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 unit
xm13 code1a nstep vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.06p ad=1.06p ps=7.06u pd=7.06u ; 2 units
xm14 code2a nstep vss vss sg13_lv_nmos w=8u l=1u ng=4 as=1.82p ad=1.82p ps=11.82u pd=11.82u ; 4 units
xm15 code3a nstep vss vss sg13_lv_nmos w=16u l=1u ng=8 as=3.34p ad=3.34p ps=21.34u pd=21.34u ; 8 units
xm16 code4a nstep vss vss sg13_lv_nmos w=32u l=1u ng=16 as=6.38p ad=6.38p ps=40.38u pd=40.38u ; 16 units
xm17 code0b casb code0a vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cascode, NMOS DIBL otherwise bends the code steps
xm18 code1b casb code1a vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode
xm19 code2b casb code2a vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.06p ad=1.06p ps=7.06u pd=7.06u ; cascode
xm20 code3b casb code3a vss sg13_lv_nmos w=8u l=0.5u ng=4 as=1.82p ad=1.82p ps=11.82u pd=11.82u ; cascode
xm21 code4b casb code4a vss sg13_lv_nmos w=16u l=0.5u ng=8 as=3.34p ad=3.34p ps=21.34u pd=21.34u ; cascode
xm22 pref code0 code0b vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch width follows the leg current
xm23 pref code1 code1b vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; switch
xm24 pref code2 code2b vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.06p ad=1.06p ps=7.06u pd=7.06u ; switch
xm25 pref code3 code3b vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.82p ad=1.82p ps=11.82u pd=11.82u ; switch
xm26 pref code4 code4b vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.34p ad=3.34p ps=21.34u pd=21.34u ; switch, about 100 uA at code 31 and step 3

* source reference
xm27 pref pref vdd vdd sg13_lv_pmos w=80u l=1u ng=40 as=15.5p ad=15.5p ps=97.5u pd=97.5u ; same as the up source

* up source and steering
xm28 upsrc pref vdd vdd sg13_lv_pmos w=80u l=1u ng=40 as=15.5p ad=15.5p ps=97.5u pd=97.5u ; wide for 0.24 V of headroom at ss and 0.9 V out
xm29 out upoff upsrc vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.06p ad=1.06p ps=7.06u pd=7.06u ; steering pair, small against the source drop
xm30 dump upon upsrc vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.06p ad=1.06p ps=7.06u pd=7.06u ; steering pair

* down source and steering
xm31 dnsrc ngate vss vss sg13_lv_nmos w=20u l=1u ng=8 as=4.175p ad=4.175p ps=25.84u pd=25.84u ; weak inversion at code 16 for 0.3 V headroom
xm32 out dnon dnsrc vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.53p ad=0.53p ps=4.06u pd=4.06u ; steering pair
xm33 dump dnoff dnsrc vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.53p ad=0.53p ps=4.06u pd=4.06u ; steering pair

* down gate from the up current
xm34 ngate pref vdd vdd sg13_lv_pmos w=20u l=1u ng=10 as=4.1p ad=4.1p ps=26.1u pd=26.1u ; feedforward, a quarter of the up source
xm35 ngate ngate vss vss sg13_lv_nmos w=5u l=1u ng=2 as=1.325p ad=1.325p ps=8.56u pd=8.56u ; a quarter of the down source

* quarter-size replica at the output voltage
xm36 reptop pref vdd vdd sg13_lv_pmos w=20u l=1u ng=10 as=4.1p ad=4.1p ps=26.1u pd=26.1u ; a quarter of the up source
xm37 rep vss reptop vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; a quarter of the up switch
xm38 rep vdd repbot vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; a quarter of the down switch
xm39 repbot ngate vss vss sg13_lv_nmos w=5u l=1u ng=2 as=1.325p ad=1.325p ps=8.56u pd=8.56u ; a quarter of the down source

* Return the loop capacitor to out, not to vss. rep then follows fast steps of out, and ngate stays put
* after long single-sided pulses.
xc2 rep out cap_cmim w=30u l=30u ; 1.35 pF, dominant pole of the matching loop

* matching amplifier, NMOS pair
xm40 ntail ibias vss vss sg13_lv_nmos w=4u l=1u ng=4 as=0.91p ad=0.91p ps=6.82u pd=6.82u ; 10 uA
xm41 na rep ntail vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.06p ad=1.06p ps=7.06u pd=7.06u ; weak inversion for gm
xm42 nb out ntail vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.06p ad=1.06p ps=7.06u pd=7.06u ; weak inversion for gm
xm43 na na vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; load
xm44 nb nb vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; load
xm45 ngate na vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; adds the rep-side current
xm46 nsub nb vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror
xm47 nsub nsub vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; mirror
xm48 ngate nsub vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; removes the out-side current

* matching amplifier, PMOS pair
xm49 ptail pbias vdd vdd sg13_lv_pmos w=16u l=2u ng=8 as=3.34p ad=3.34p ps=21.34u pd=21.34u ; 10 uA
xm50 pc rep ptail vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=1.82p ad=1.82p ps=11.82u pd=11.82u ; weak inversion for gm
xm51 pd out ptail vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=1.82p ad=1.82p ps=11.82u pd=11.82u ; weak inversion for gm
xm52 pc pc vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; load
xm53 pd pd vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; load
xm54 ngate pc vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; removes the rep-side current
xm55 psub pd vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; mirror
xm56 psub psub vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror
xm57 ngate psub vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; adds the out-side current

* dump follower
xm58 tail ngate vss vss sg13_lv_nmos w=25u l=0.5u ng=10 as=5.125p ad=5.125p ps=31.6u pd=31.6u ; 2.5 times the down current, so it can take a whole source
xm59 fold out tail vss sg13_lv_nmos w=20u l=0.5u ng=8 as=4.175p ad=4.175p ps=25.84u pd=25.84u ; weak inversion for gm
xm60 dump dump tail vss sg13_lv_nmos w=20u l=0.5u ng=8 as=4.175p ad=4.175p ps=25.84u pd=25.84u ; weak inversion
xm61 fold fold vdd vdd sg13_lv_pmos w=20u l=0.5u ng=8 as=4.175p ad=4.175p ps=25.84u pd=25.84u ; load
xm62 dump fold vdd vdd sg13_lv_pmos w=20u l=0.5u ng=8 as=4.175p ad=4.175p ps=25.84u pd=25.84u ; load
xc1 dump vss cap_cmim w=30u l=30u ; 1.35 pF holds dump through single-sided pulses

* wire loads
* The pump sits left of the filter's vctrl edge, with the PFD and the bias block below it and the logic under
* both. Lengths are from that floorplan, on Metal2 or Metal3 0.2 um wide with neighbours at 0.6 um, which the
* kit's extraction rules put at 0.2 fF/um. The run of ibias from the bias block is in the bias cell, and the
* up and down lines are in the PFD.
xwire_out out vss cparasitic c=14f ; 70 um at 0.2 fF/um, steering pair to both amplifiers and the follower, on to the filter
xwire_code4 code4 vss cparasitic c=28f ; 140 um at 0.2 fF/um, from the logic past the PFD
xwire_code3 code3 vss cparasitic c=28f ; 140 um at 0.2 fF/um
xwire_code2 code2 vss cparasitic c=28f ; 140 um at 0.2 fF/um
xwire_code1 code1 vss cparasitic c=28f ; 140 um at 0.2 fF/um
xwire_code0 code0 vss cparasitic c=28f ; 140 um at 0.2 fF/um
xwire_step1 step1 vss cparasitic c=28f ; 140 um at 0.2 fF/um, the filter's branch is in the filter
xwire_step0 step0 vss cparasitic c=28f ; 140 um at 0.2 fF/um
xwire_hold hold vss cparasitic c=28f ; 140 um at 0.2 fF/um
xwire_test test vss cparasitic c=28f ; 140 um at 0.2 fF/um
xwire_ibias ibias vss cparasitic c=4f ; 20 um at 0.2 fF/um, over the receiver diode, xm2 and the NMOS tail

* gating outputs
* The down switches have half the gate load of the up switches, and that 2:1 ratio is what gives both paths
* equal edges. The down gating cells therefore sit beside their switches on lines half as long. Equal 15 um
* lines raised the net current in lock at ss from 17 to 67 nA.
xwire_upon upon vss cparasitic c=3f ; 15 um at 0.2 fF/um
xwire_upoff upoff vss cparasitic c=3f ; 15 um at 0.2 fF/um
xwire_dnon dnon vss cparasitic c=1.5f ; 7.5 um at 0.2 fF/um, half the up line
xwire_dnoff dnoff vss cparasitic c=1.5f ; 7.5 um at 0.2 fF/um, half the up line
xwire_holdb holdb vss cparasitic c=2f ; 10 um at 0.2 fF/um
xwire_testb testb vss cparasitic c=2f ; 10 um at 0.2 fF/um
xwire_step0b step0b vss cparasitic c=2f ; 10 um at 0.2 fF/um
xwire_step1b step1b vss cparasitic c=2f ; 10 um at 0.2 fF/um

* mirror and replica lines
xwire_pbias pbias vss cparasitic c=8f ; 40 um at 0.2 fF/um, over the step legs to the PMOS tail
xwire_casb casb vss cparasitic c=8f ; 40 um at 0.2 fF/um, along the code legs
xwire_nstep nstep vss cparasitic c=8f ; 40 um at 0.2 fF/um, along the code legs
xwire_pref pref vss cparasitic c=12f ; 60 um at 0.2 fF/um, code switches to the up source, feedforward and replica gates
xwire_ngate ngate vss cparasitic c=10f ; 50 um at 0.2 fF/um, both amplifiers to the down source, replica and follower tail
xwire_rep rep vss cparasitic c=6f ; 30 um at 0.2 fF/um, replica to both amplifiers and the loop capacitor
xwire_dump dump vss cparasitic c=6f ; 30 um at 0.2 fF/um, steering pairs to the follower and xc1
xwire_upsrc upsrc vss cparasitic c=2f ; 10 um at 0.2 fF/um
xwire_dnsrc dnsrc vss cparasitic c=2f ; 10 um at 0.2 fF/um
xwire_tail tail vss cparasitic c=2f ; 10 um at 0.2 fF/um
xwire_fold fold vss cparasitic c=2f ; 10 um at 0.2 fF/um
xwire_ntail ntail vss cparasitic c=2f ; 10 um at 0.2 fF/um
xwire_ptail ptail vss cparasitic c=2f ; 10 um at 0.2 fF/um
xwire_na na vss cparasitic c=2f ; 10 um at 0.2 fF/um
xwire_nb nb vss cparasitic c=2f ; 10 um at 0.2 fF/um
xwire_pc pc vss cparasitic c=2f ; 10 um at 0.2 fF/um
xwire_pd pd vss cparasitic c=2f ; 10 um at 0.2 fF/um
xwire_nsub nsub vss cparasitic c=2f ; 10 um at 0.2 fF/um
xwire_psub psub vss cparasitic c=2f ; 10 um at 0.2 fF/um

.ends cp
