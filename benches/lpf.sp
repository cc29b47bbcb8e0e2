* Loop filter testbench

.param s1=0 s0=0 holdlevel=1 testlevel=0 iprobe=0 itune=0
* trim's fixed code, 30
.param c4=1 c3=1 c2=1 c1=1 c0=0

* supply and bias
vsupply vdd 0 {vdd}
ven enin 0 {vdd}
xenable en enin vdd 0 sg13g2_buf_1
xbias en ibias ibias_vco vdd 0 bias
xvcoload ibias_vco ibias_vco 0 0 sg13_lv_nmos w=8u l=1u ng=4 as=1.82p ad=1.82p ps=11.82u pd=11.82u

* controls through kit buffers, up and down idle
vlow low 0 0
vhigh high 0 {vdd}
vs1 s1in 0 {s1*vdd}
vs0 s0in 0 {s0*vdd}
vholdin holdin 0 {holdlevel*vdd}
vtestin testin 0 {testlevel*vdd}
xs1buf step1 s1in vdd 0 sg13g2_buf_1
xs0buf step0 s0in vdd 0 sg13g2_buf_1
xpresetbuf preset high vdd 0 sg13g2_buf_1
xholdbuf hold holdin vdd 0 sg13g2_buf_1
xtestbuf test testin vdd 0 sg13g2_buf_1
xupbuf up low vdd 0 sg13g2_buf_1
xupbbuf upb high vdd 0 sg13g2_buf_1
xdnbuf dn low vdd 0 sg13g2_buf_1
xdnbbuf dnb high vdd 0 sg13g2_buf_1
vc4 c4in 0 {c4*vdd}
vc3 c3in 0 {c3*vdd}
vc2 c2in 0 {c2*vdd}
vc1 c1in 0 {c1*vdd}
vc0 c0in 0 {c0*vdd}
xc4buf code4 c4in vdd 0 sg13g2_buf_1
xc3buf code3 c3in vdd 0 sg13g2_buf_1
xc2buf code2 c2in vdd 0 sg13g2_buf_1
xc1buf code1 c1in vdd 0 sg13g2_buf_1
xc0buf code0 c0in vdd 0 sg13g2_buf_1

* pump, filter and the ring's control input
xpump up upb dn dnb code4 code3 code2 code1 code0 step1 step0 hold test ibias pumpout vdd 0 cp
vsense pumpout vctrl 0
iprobe 0 vctrl dc {iprobe} ac 1
itune 0 vtune dc {itune}
xfilter vctrl vtune step1 step0 preset vdd 0 lpf
xvcoinput 0 vtune 0 0 sg13_lv_nmos w=20u l=0.26u ng=4 as=4.55p ad=4.55p ps=26.82u pd=26.82u

* The second filter has no pump or ring input on it, so the capacitances measured there are the filter's own.
ibare 0 bare_vctrl dc 0 ac 1
xbare bare_vctrl bare_vtune step1 step0 preset vdd 0 lpf

.options method=trap
.control
set num_threads=1

* zero resistor at each step from a 10 uA probe current
alterparam s1=0
alterparam s0=0
alterparam iprobe=0
reset
op
let drop = v(vctrl) - v(xfilter.zero)
set drop0 = "$&drop"
let node = v(xfilter.zero)
set zero0 = "$&node"
let node = v(xfilter.vp)
set vp0 = "$&node"
alterparam iprobe=10u
reset
op
let drop = v(vctrl) - v(xfilter.zero)
let r_s0_kohm = 1e-3*(drop - $drop0)/10e-6
echo "r_s0_kohm = $&r_s0_kohm"
set rstep0 = "$&r_s0_kohm"
let vp_mv = 1000*$zero0
let rp_kohm = 1e-3*(v(xfilter.zero) - $zero0)/10e-6
let rswitch_ohm = (v(xfilter.zero) - v(xfilter.vp) - $zero0 + $vp0)/10e-6
echo "vp_mv = $&vp_mv"
echo "rp_kohm = $&rp_kohm"
echo "rswitch_ohm = $&rswitch_ohm"
set rpath = "$&rp_kohm"

alterparam s1=0
alterparam s0=1
alterparam iprobe=0
reset
op
let drop = v(vctrl) - v(xfilter.zero)
set drop0 = "$&drop"
let node = v(xfilter.zero)
set zero0 = "$&node"
alterparam iprobe=10u
reset
op
let drop = v(vctrl) - v(xfilter.zero)
let r_s1_kohm = 1e-3*(drop - $drop0)/10e-6
echo "r_s1_kohm = $&r_s1_kohm"
set rstep1 = "$&r_s1_kohm"

alterparam s1=1
alterparam s0=0
alterparam iprobe=0
reset
op
let drop = v(vctrl) - v(xfilter.zero)
set drop0 = "$&drop"
let node = v(xfilter.zero)
set zero0 = "$&node"
alterparam iprobe=10u
reset
op
let drop = v(vctrl) - v(xfilter.zero)
let r_s2_kohm = 1e-3*(drop - $drop0)/10e-6
echo "r_s2_kohm = $&r_s2_kohm"
set rstep2 = "$&r_s2_kohm"

alterparam s1=1
alterparam s0=1
alterparam iprobe=0
reset
op
let drop = v(vctrl) - v(xfilter.zero)
set drop0 = "$&drop"
let node = v(xfilter.zero)
set zero0 = "$&node"
alterparam iprobe=10u
reset
op
let drop = v(vctrl) - v(xfilter.zero)
let r_s3_kohm = 1e-3*(drop - $drop0)/10e-6
echo "r_s3_kohm = $&r_s3_kohm"
set rstep3 = "$&r_s3_kohm"

* find C1 from the zero-node response at step 0
alterparam s1=0
alterparam s0=0
alterparam iprobe=0
reset
ac lin 1 262k 262k
let ratio = v(vctrl)/v(xfilter.zero)
let c1_pf = 1e12*imag(ratio)/(2*pi*262e3*$rstep0*1e3)
echo "c1_pf = $&c1_pf"

* R3 from a 10 uA probe into vtune
reset
op
let drop = v(vtune) - v(vctrl)
set drop3 = "$&drop"
alterparam itune=10u
reset
op
let drop = v(vtune) - v(vctrl)
let r3_kohm = 1e-3*(drop - $drop3)/10e-6
echo "r3_kohm = $&r3_kohm"
set rpole = "$&r3_kohm"
alterparam itune=0

* C2 and C3 on the bare filter at 10 MHz
reset
ac lin 1 10meg 10meg
let omega = 2*pi*10e6
let ibranch = (v(bare_vctrl) - v(xbare.zero))/($rstep0*1e3) + (v(bare_vctrl) - v(bare_vtune))/($rpole*1e3)
let c2_pf = 1e12*imag((1 - ibranch)/v(bare_vctrl))/omega
let c3_pf = 1e12*imag(v(bare_vctrl)/v(bare_vtune))/(omega*$rpole*1e3)
echo "c2_pf = $&c2_pf"
echo "c3_pf = $&c3_pf"

* step of vctrl with the pump test current at the fixed code, preset held
reset
op
let level = v(vctrl)
set vhold = "$&level"
alterparam testlevel=1
reset
op
let vtest_v = v(vctrl)
let itest_ua = 1e6*i(vsense)
let dv_test_mv = 1000*(v(vctrl) - $vhold)
let r11_ratio = dv_test_mv/(itest_ua*($rstep0 + $rpath))
echo "vtest_v = $&vtest_v"
echo "itest_ua = $&itest_ua"
echo "dv_test_mv = $&dv_test_mv"
echo "r11_ratio = $&r11_ratio"

* same at half the fixed code, as after a large coarse count
alterparam c4=0
alterparam c0=1
reset
op
let vtest_half_v = v(vctrl)
echo "vtest_half_v = $&vtest_half_v"

* VP at both ends of the supply range
alterparam testlevel=0
alterparam vdd=1.14
reset
op
let vp_1v14_mv = 1000*v(xfilter.zero)
echo "vp_1v14_mv = $&vp_1v14_mv"
alterparam vdd=1.26
reset
op
let vp_1v26_mv = 1000*v(xfilter.zero)
echo "vp_1v26_mv = $&vp_1v26_mv"
.endc
.end
