* PFD input buffer noise testbench

.param vref_dc=0

* supply
vsupply vdd 0 {vdd}

* reference and feedback through 50 ohm with 100 ps edges, both rising at 1 ns as in lock
vref ref_src 0 dc {vref_dc} ac 1 pulse(0 {vdd} 1n 100p 100p 7.9n 16n)
rref ref_src ref_in 50
vfb fb_src 0 pulse(0 {vdd} 1n 100p 100p 7.9n 16n)
rfb fb_src fb 50
varm arm_src 0 {vdd}
rarm arm_src arm 50

xdut ref_in fb arm 0 up upb dn dnb early late miss vdd 0 pfd

* load the outputs with the pump switch inputs (the cell carries the wire to them)
xlup1 up_l up 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlup2 up_l up vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlupb1 upb_l upb 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlupb2 upb_l upb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xldn1 dn_l dn 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xldn2 dn_l dn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xldnb1 dnb_l dnb 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xldnb2 dnb_l dnb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* load the flags with logic inputs
xlearly1 early_l early 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xlearly2 early_l early vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xllate1 late_l late 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xllate2 late_l late vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xlmiss1 miss_l miss 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xlmiss2 miss_l miss vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u

.options method=trap rshunt=1e12
.end
