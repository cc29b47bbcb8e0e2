* Quadrature buffer
.subckt qbuf in out vdd vss

xmn1 stage1 in vss vss sg13_lv_nmos w=2.64u l=0.43u as=0.8976p ad=0.8976p ps=5.96u pd=5.96u ; low threshold offsets the ring's slower rising edge, its offset moves the lane's rising edge, no larger since its gate loads the ring
xmp1 stage1 in vdd vdd sg13_lv_pmos w=1.65u l=0.195u as=0.561p ad=0.561p ps=3.98u pd=3.98u ; low threshold offsets the ring's slower rising edge, large since its offset shifts the lane's phase
xmn2 stage2 stage1 vss vss sg13_lv_nmos w=1.75u l=0.23u as=0.595p ad=0.595p ps=4.18u pd=4.18u ; taper 2 in drive, long since its offset on the first stage's ramp moves the lane's edge
xmp2 stage2 stage1 vdd vdd sg13_lv_pmos w=3.85u l=0.23u as=1.309p ad=1.309p ps=8.38u pd=8.38u ; taper 2 in drive, long since its offset on the first stage's ramp moves the lane's edge
xmn3 stage3 stage2 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; taper 2
xmp3 stage3 stage2 vdd vdd sg13_lv_pmos w=4.4u l=0.13u as=1.496p ad=1.496p ps=9.48u pd=9.48u ; taper 2
xmn4 out stage3 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 40 fF lane load, 43 ps edges in the inverter delay table
xmp4 out stage3 vdd vdd sg13_lv_pmos w=8.8u l=0.13u as=2.992p ad=2.992p ps=18.28u pd=18.28u ; 40 fF lane load, 43 ps edges in the inverter delay table

* wire loads
xwire_stage1 stage1 vss cparasitic c=1f
xwire_stage2 stage2 vss cparasitic c=1f
xwire_stage3 stage3 vss cparasitic c=1f
.ends qbuf
