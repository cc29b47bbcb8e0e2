* Bias testbench


* supply and enable, rising at 20 ns through a kit buffer
vsupply vdd 0 {vdd}
venin enin 0 pwl(0 0 20n 0 20.1n {vdd})
xenable en enin vdd 0 sg13g2_buf_1

* bias into receiver diodes of the pump and the oscillator
xbias en ibias_cp ibias_vco vdd 0 bias
vsensecp ibias_cp loadcp 0
vsensevco ibias_vco loadvco 0
xloadcp loadcp loadcp 0 0 sg13_lv_nmos w=4u l=1u ng=4 as=0.91p ad=0.91p ps=6.82u pd=6.82u
xloadvco loadvco loadvco 0 0 sg13_lv_nmos w=8u l=1u ng=4 as=1.82p ad=1.82p ps=11.82u pd=11.82u

.options method=trap
.control
set num_threads=1
tran 50p 400n

* off current before enable, final currents
let ioffcp = 0
let icpend = 0
let ivcoend = 0
meas tran ioffcp find i(vsensecp) at=19n
meas tran icpend find i(vsensecp) at=395n
meas tran ivcoend find i(vsensevco) at=395n
if icpend > 0 & ivcoend > 0
  let ioff_na = 1e9*abs(ioffcp)
  let icp_ua = 1e6*icpend
  let ivco_ua = 1e6*ivcoend
  echo "ioff_na = $&ioff_na"
  echo "icp_ua = $&icp_ua"
  echo "ivco_ua = $&ivco_ua"
else
  echo "error = 1"
end

* start-up from en crossing half supply to 90% of both final currents
let tenable = 0
let tcp = 0
let tvco = 0
let halfsupply = 0.5*v(vdd)[0]
let cpthreshold = 0.9*icpend
let vcothreshold = 0.9*ivcoend
meas tran tenable when v(en)=halfsupply rise=1
meas tran tcp when i(vsensecp)=cpthreshold rise=1
meas tran tvco when i(vsensevco)=vcothreshold rise=1
if tenable > 0 & tcp > 0 & tvco > 0
  let tstart_ns = 1e9*(tcp - tenable)
  if tvco > tcp
    let tstart_ns = 1e9*(tvco - tenable)
  end
  echo "tstart_ns = $&tstart_ns"
else
  echo "error = 1"
end
.endc
.end
