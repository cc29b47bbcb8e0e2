* Charge pump testbench

.param uplevel=0 dnlevel=0 holdlevel=0 testlevel=0
.param c4=1 c3=0 c2=0 c1=0 c0=0 s1=0 s0=0

* supply and bias
vsupply vdd 0 {vdd}
ven enin 0 {vdd}
xenable en enin vdd 0 sg13g2_buf_1
xbias en ibias ibias_vco vdd 0 bias
xvcoload ibias_vco ibias_vco 0 0 sg13_lv_nmos w=8u l=1u ng=4 as=1.82p ad=1.82p ps=11.82u pd=11.82u

* up and down pulses, 250 ps wide at 62.5 MHz in the transient
vupin upin 0 dc {uplevel*vdd} pulse(0 {vdd} 2n 100p 100p 150p 16n)
vupbin upbin 0 dc {vdd-uplevel*vdd} pulse({vdd} 0 2n 100p 100p 150p 16n)
vdnin dnin 0 dc {dnlevel*vdd} pulse(0 {vdd} 2n 100p 100p 150p 16n)
vdnbin dnbin 0 dc {vdd-dnlevel*vdd} pulse({vdd} 0 2n 100p 100p 150p 16n)
xupbuf up upin vdd 0 sg13g2_buf_1
xupbbuf upb upbin vdd 0 sg13g2_buf_1
xdnbuf dn dnin vdd 0 sg13g2_buf_1
xdnbbuf dnb dnbin vdd 0 sg13g2_buf_1

* static controls through kit buffers
vholdin holdin 0 {holdlevel*vdd}
vtestin testin 0 {testlevel*vdd}
vc4 c4in 0 {c4*vdd}
vc3 c3in 0 {c3*vdd}
vc2 c2in 0 {c2*vdd}
vc1 c1in 0 {c1*vdd}
vc0 c0in 0 {c0*vdd}
vs1 s1in 0 {s1*vdd}
vs0 s0in 0 {s0*vdd}
xholdbuf hold holdin vdd 0 sg13g2_buf_1
xtestbuf test testin vdd 0 sg13g2_buf_1
xc4buf code4 c4in vdd 0 sg13g2_buf_1
xc3buf code3 c3in vdd 0 sg13g2_buf_1
xc2buf code2 c2in vdd 0 sg13g2_buf_1
xc1buf code1 c1in vdd 0 sg13g2_buf_1
xc0buf code0 c0in vdd 0 sg13g2_buf_1
xs1buf step1 s1in vdd 0 sg13g2_buf_1
xs0buf step0 s0in vdd 0 sg13g2_buf_1

* pump into a held output
xpump up upb dn dnb code4 code3 code2 code1 code0 step1 step0 hold test ibias out vdd 0 cp
vout out 0 0.6

.options method=trap
.control
set num_threads=1

* up and down over the output range, code 16 step 0
alterparam uplevel=1
reset
dc vout 0.3 0.9 0.05
let iupsweep = vout#branch
alterparam uplevel=0
alterparam dnlevel=1
reset
dc vout 0.3 0.9 0.05
let idnsweep = -vout#branch
let iupsweep = dc1.iupsweep
let mismatch = 200*abs(iupsweep-idnsweep)/(iupsweep+idnsweep)
let mismatch_pct = vecmax(mismatch)
let iup_ua = 1e6*iupsweep[6]
let idn_ua = 1e6*idnsweep[6]
echo "iup_ua = $&iup_ua"
echo "idn_ua = $&idn_ua"
echo "mismatch_pct = $&mismatch_pct"

* print both curves point by point
let k = 0
foreach volts 030 035 040 045 050 055 060 065 070 075 080 085 090
  let value = 1e6*iupsweep[k]
  echo "iup_v{$volts}_ua = $&value"
  let value = 1e6*idnsweep[k]
  echo "idn_v{$volts}_ua = $&value"
  let k = k + 1
end

* up and down at code 31, the top of the trim's range
alterparam c3=1
alterparam c2=1
alterparam c1=1
alterparam c0=1
alterparam dnlevel=0
alterparam uplevel=1
reset
dc vout 0.3 0.9 0.05
let iuptop = vout#branch
alterparam uplevel=0
alterparam dnlevel=1
reset
dc vout 0.3 0.9 0.05
let idntop = -vout#branch
let iuptop = dc3.iuptop
let mismatch_c31_pct = vecmax(200*abs(iuptop-idntop)/(iuptop+idntop))
let iup_c31_ua = 1e6*iuptop[6]
echo "iup_c31_ua = $&iup_c31_ua"
echo "mismatch_c31_pct = $&mismatch_c31_pct"

* each code bit alone at step 0
alterparam dnlevel=0
alterparam uplevel=1
foreach bit 1 2 4 8 16
  alterparam c4=0
  alterparam c3=0
  alterparam c2=0
  alterparam c1=0
  alterparam c0=0
  if $bit = 1
    alterparam c0=1
  end
  if $bit = 2
    alterparam c1=1
  end
  if $bit = 4
    alterparam c2=1
  end
  if $bit = 8
    alterparam c3=1
  end
  if $bit = 16
    alterparam c4=1
  end
  reset
  op
  let value = 1e6*vout#branch
  echo "iup_c{$bit}_ua = $&value"
end

* gain steps at code 16
alterparam s0=1
reset
op
let iup_s1_ua = 1e6*vout#branch
echo "iup_s1_ua = $&iup_s1_ua"
alterparam s0=0
alterparam s1=1
reset
op
let iup_s2_ua = 1e6*vout#branch
echo "iup_s2_ua = $&iup_s2_ua"
alterparam s0=1
reset
op
let iup_s3_ua = 1e6*vout#branch
echo "iup_s3_ua = $&iup_s3_ua"

* leakage with hold high, worst over the output range
alterparam s0=0
alterparam s1=0
alterparam holdlevel=1
reset
dc vout 0.3 0.9 0.05
let ileak_na = 1e9*vecmax(abs(vout#branch))
echo "ileak_na = $&ileak_na"

* net current of overlapping 250 ps pulses at 0.6 V, as in lock
alterparam holdlevel=0
alterparam uplevel=0
reset
tran 10p 100n
let qnet = 0
meas tran qnet integ vout#branch from=36n to=100n
if qnet = 0
  echo "error = 1"
else
  let ilock_na = 1e9*qnet/64n
  echo "ilock_na = $&ilock_na"
end
.endc
.end
