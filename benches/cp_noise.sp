* Charge pump noise testbench

.param c4=1 c3=0 c2=0 c1=0 c0=1 vctrl=0.6 dnlevel=1

* supply and bias
vsupply vdd 0 {vdd}
ven enin 0 {vdd}
xenable en enin vdd 0 sg13g2_buf_1
xbias en ibias ibias_vco vdd 0 bias
xvcoload ibias_vco ibias_vco 0 0 sg13_lv_nmos w=8u l=1u ng=4 as=1.82p ad=1.82p ps=11.82u pd=11.82u

* up and down both on, as during the reset pulse in lock
vhigh high 0 {vdd}
vlow low 0 0
vdnin dnin 0 {dnlevel*vdd}
vdnbin dnbin 0 {vdd-dnlevel*vdd}
xupbuf up high vdd 0 sg13g2_buf_1
xupbbuf upb low vdd 0 sg13g2_buf_1
xdnbuf dn dnin vdd 0 sg13g2_buf_1
xdnbbuf dnb dnbin vdd 0 sg13g2_buf_1

* static controls through kit buffers, gain step 0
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
xholdbuf hold low vdd 0 sg13g2_buf_1
xtestbuf test low vdd 0 sg13g2_buf_1
xs1buf step1 low vdd 0 sg13g2_buf_1
xs0buf step0 low vdd 0 sg13g2_buf_1

* Hold the output at the control voltage and read its current through 1 ohm, because the noise output of
* ngspice must be a voltage.
xpump up upb dn dnb code4 code3 code2 code1 code0 step1 step0 hold test ibias out vdd 0 cp
vout out 0 dc {vctrl} ac 1
hsense sense 0 vout 1

.control
set num_threads=1
set sqrnoise

* up current alone
alterparam dnlevel=0
reset
op
let pump_up_ua = 1e6*i(vout)
echo "pump_up_ua = $&pump_up_ua"

* both on, net current and noise up to well past the inverse of the reset pulse
alterparam dnlevel=1
reset
op
let pump_net_na = 1e9*i(vout)
echo "pump_net_na = $&pump_net_na"
noise v(sense) vout dec 10 1k 100g
setplot previous
wrdata cp_noise_spectrum.txt onoise_spectrum
.endc
.end
