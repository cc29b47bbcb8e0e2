* Loop filter testbench

.param s1=0 s0=0 holdlevel=1 testlevel=0 iprobe=0

* supply and bias
vsupply vdd 0 {vdd}
ven enin 0 {vdd}
xenable en enin vdd 0 sg13g2_buf_1
xbias en ibias ibias_vco vdd 0 bias
xvcoload ibias_vco ibias_vco 0 0 sg13_lv_nmos w=8u l=1u ng=4 as=1.82p ad=1.82p ps=11.82u pd=11.82u

* controls through kit buffers, pump at code 16 with up and down idle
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
xc4buf code4 high vdd 0 sg13g2_buf_1
xc0buf codelow low vdd 0 sg13g2_buf_1

* pump, filter and the ring's control input
xpump up upb dn dnb code4 codelow codelow codelow codelow step1 step0 hold test ibias pumpout vdd 0 cp
vsense pumpout vctrl 0
iprobe 0 vctrl dc {iprobe} ac 1
xfilter vctrl vtune step1 step0 preset vdd 0 lpf
xvcoinput 0 vtune 0 0 sg13_lv_nmos w=20u l=0.26u ng=4 as=4.55p ad=4.55p ps=26.82u pd=26.82u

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

* step of vctrl with the pump test current, preset held
reset
op
let level = v(vctrl)
set vhold = "$&level"
alterparam testlevel=1
reset
op
let itest_ua = 1e6*i(vsense)
let dv_test_mv = 1000*(v(vctrl) - $vhold)
let r11_ratio = dv_test_mv/(itest_ua*($rstep0 + $rpath))
echo "itest_ua = $&itest_ua"
echo "dv_test_mv = $&dv_test_mv"
echo "r11_ratio = $&r11_ratio"
.endc
.end
