* Charge pump hold and test override

.param uplevel=0 dnlevel=0 holdlevel=1 testlevel=1

* supply and bias
vsupply vdd 0 {vdd}
ven enin 0 {vdd}
xenable en enin vdd 0 sg13g2_buf_1
xbias en ibias ibias_vco vdd 0 bias
xvcoload ibias_vco ibias_vco 0 0 sg13_lv_nmos w=8u l=1u ng=4 as=1.82p ad=1.82p ps=11.82u pd=11.82u

* controls through kit buffers, code 16 at step 0
vlow low 0 0
vhigh high 0 {vdd}
vupin upin 0 {uplevel*vdd}
vupbin upbin 0 {vdd-uplevel*vdd}
vholdin holdin 0 {holdlevel*vdd}
vtestin testin 0 {testlevel*vdd}
xupbuf up upin vdd 0 sg13g2_buf_1
xupbbuf upb upbin vdd 0 sg13g2_buf_1
vdnin dnin 0 {dnlevel*vdd}
vdnbin dnbin 0 {vdd-dnlevel*vdd}
xdnbuf dn dnin vdd 0 sg13g2_buf_1
xdnbbuf dnb dnbin vdd 0 sg13g2_buf_1
xholdbuf hold holdin vdd 0 sg13g2_buf_1
xtestbuf test testin vdd 0 sg13g2_buf_1
xc4buf code4 high vdd 0 sg13g2_buf_1
xlowbuf codelow low vdd 0 sg13g2_buf_1

* pump into a held output
xpump up upb dn dnb code4 codelow codelow codelow codelow codelow codelow hold test ibias out vdd 0 cp
vout out 0 0.6

.options method=trap
.control
set num_threads=1

* hold and test both high
op
let itest_ua = 1e6*vout#branch
echo "itest_ua = $&itest_ua"
set itest = "$&itest_ua"

* up current in normal operation for comparison
alterparam holdlevel=0
alterparam testlevel=0
alterparam uplevel=1
reset
op
let iup_ua = 1e6*vout#branch
let itest_error_pct = 100*abs($itest - iup_ua)/iup_ua
echo "iup_ua = $&iup_ua"
echo "itest_error_pct = $&itest_error_pct"

* hold alone against an asserted up, then an asserted down, worst over the output range
alterparam holdlevel=1
reset
dc vout 0.3 0.9 0.05
let leakup = vecmax(abs(vout#branch))
set leakup = "$&leakup"
alterparam uplevel=0
alterparam dnlevel=1
reset
dc vout 0.3 0.9 0.05
let leakdown = vecmax(abs(vout#branch))
let ihold_na = 1e9*leakdown
if $leakup > leakdown
  let ihold_na = 1e9*$leakup
end
echo "ihold_na = $&ihold_na"
.endc
.end
