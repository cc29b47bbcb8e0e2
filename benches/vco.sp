Ring oscillator bands and tuning with eight quadrature buffers

* supplies
vsupply vdd 0 {vdd}
vring vdd vdd_ring 0
vbuffers vdd vdd_buffers 0
venable en 0 {vdd}

* bias
xbias en ibias_cp ibias vdd 0 bias
xpump_input ibias_cp ibias_cp 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* band and tuning inputs
.param vtune_v=0.6 band2_v=1 band1_v=1 band0_v=1
.csparam supply={vdd}
vband2 band2 0 {band2_v*vdd}
vband1 band1 0 {band1_v*vdd}
vband0 band0 0 {band0_v*vdd}
vtune vtune 0 {vtune_v}

* ring
xvco vtune band2 band1 band0 en p0 p45 p90 p135 n0 n45 n90 n135 ibias vdd_ring 0 vco

* buffers with lane loads
xbuffer_p0 p0 lane_p0 vdd_buffers 0 qbuf
xbuffer_p45 p45 lane_p45 vdd_buffers 0 qbuf
xbuffer_p90 p90 lane_p90 vdd_buffers 0 qbuf
xbuffer_p135 p135 lane_p135 vdd_buffers 0 qbuf
xbuffer_n0 n0 lane_n0 vdd_buffers 0 qbuf
xbuffer_n45 n45 lane_n45 vdd_buffers 0 qbuf
xbuffer_n90 n90 lane_n90 vdd_buffers 0 qbuf
xbuffer_n135 n135 lane_n135 vdd_buffers 0 qbuf
clane_p0 lane_p0 0 40f
clane_p45 lane_p45 0 40f
clane_p90 lane_p90 0 40f
clane_p135 lane_p135 0 40f
clane_n0 lane_n0 0 40f
clane_n45 lane_n45 0 40f
clane_n90 lane_n90 0 40f
clane_n135 lane_n135 0 40f

* Start every run from the parked pattern with stage 0 out of step, so the ring
* oscillates from the first nanosecond instead of leaving the metastable point.
.ic v(p0)=0 v(p45)=0 v(p90)=0 v(p135)=0 v(n0)=1.1 v(n45)=1.1 v(n90)=1.1 v(n135)=1.1

.options method=trap
.control
set num_threads=1

* Keep results and loop counters in the const plot, because a vector made after a
* tran is left behind in that run's plot when the next tran starts.
let f_lo = vector(8)*0
let f_hi = vector(8)*0
let f_tune = vector(7)
let i_tune = vector(7)
let q_tune = vector(7)
let b_tune = vector(7)
let failures = 0
let band = 0
let best = 0
let j = 0
let k = 0
let half = $&supply/2

* sweep every band at both ends of the tuning range
foreach code 0 1 2 3 4 5 6 7
  * split the code into its bits
  let bit2 = floor($code/4)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit0 = $code - 2*floor($code/2)
  alterparam band2_v = $&bit2
  alterparam band1_v = $&bit1
  alterparam band0_v = $&bit0
  foreach v 0.3 0.9
    alterparam vtune_v = $v
    reset
    tran 20p 20n

    * measure over all whole periods after 4 ns
    let t_first = -1
    let t_second = -1
    let t_last = -1
    meas tran t_first when v(p0)=$&half rise=1 td=4n
    meas tran t_second when v(p0)=$&half rise=2 td=4n
    meas tran t_last when v(p0)=$&half rise=last
    let f_run = 0
    if t_first > 0 & t_second > t_first & t_last > t_second
      let periods = floor((t_last - t_first)/(t_second - t_first) + 0.5)
      let f_run = periods/(t_last - t_first)/1e6
    else
      let const.failures = const.failures + 1
    end
    * store the result
    if $v = 0.3
      let const.f_lo[$code] = f_run
    else
      let const.f_hi[$code] = f_run
    end
    echo "band $code vtune $v: $&f_run MHz"
  end
end

* pick the band whose centre lies nearest 562.5 MHz
let const.band = 0
let const.best = abs(log(sqrt(f_lo[0]*f_hi[0])/562.5))
let const.k = 1
while k < 8
  let distance = abs(log(sqrt(f_lo[k]*f_hi[k])/562.5))
  if distance < best
    let const.best = distance
    let const.band = k
  end
  let const.k = k + 1
end

* select that band
let bit2 = floor(band/4)
let bit1 = floor(band/2) - 2*floor(band/4)
let bit0 = band - 2*floor(band/2)
alterparam band2_v = $&bit2
alterparam band1_v = $&bit1
alterparam band0_v = $&bit0

* sweep the tuning voltage of that band
let const.j = 0
foreach v 0.3 0.4 0.5 0.6 0.7 0.8 0.9
  alterparam vtune_v = $v
  reset
  tran 20p 20n

  * measure over all whole periods after 4 ns
  let t_first = -1
  let t_second = -1
  let t_last = -1
  meas tran t_first when v(p0)=$&half rise=1 td=4n
  meas tran t_second when v(p0)=$&half rise=2 td=4n
  meas tran t_last when v(p0)=$&half rise=last
  let f_run = 0
  let i_run = 0
  let b_run = 0
  let q_run = 0
  if t_first > 0 & t_second > t_first & t_last > t_second
    let periods = floor((t_last - t_first)/(t_second - t_first) + 0.5)
    let f_run = periods/(t_last - t_first)/1e6

    * average the ring and buffer supplies over the same periods
    meas tran i_ring avg i(vring) from=$&t_first to=$&t_last
    meas tran i_buffers avg i(vbuffers) from=$&t_first to=$&t_last
    let i_run = i_ring*1e3
    let b_run = i_buffers*1e3

    * find each buffered phase from the first lane_p0 edge
    let t_ref = -1
    meas tran t_ref when v(lane_p0)=$&half rise=1 td=$&t_first
    let phase = vector(8)
    let phase[0] = 0
    let n = 1
    foreach lane lane_p45 lane_p90 lane_p135 lane_n0 lane_n45 lane_n90 lane_n135
      let t_edge = -1
      meas tran t_edge when v($lane)=$&half rise=1 td=$&t_ref
      if t_edge > t_ref & t_ref > 0
        let phase[n] = (t_edge - t_ref)*f_run*1e6*360
      else
        let const.failures = const.failures + 1
      end
      let n = n + 1
    end

    * keep the worst step between neighbours
    let q_run = 0
    let n = 1
    while n < 8
      let step = abs(phase[n] - phase[n-1] - 45)
      if step > q_run
        let q_run = step
      end
      let n = n + 1
    end
  else
    let const.failures = const.failures + 1
  end

  * store the result
  let const.f_tune[j] = f_run
  let const.i_tune[j] = i_run
  let const.q_tune[j] = q_run
  let const.b_tune[j] = b_run
  echo "band $&band vtune $v: $&f_run MHz"
  let const.j = j + 1
end

* print the figures, or only an error if any measurement failed
if failures > 0
  echo "error = 1"
else
  foreach code 0 1 2 3 4 5 6 7
    let value = f_lo[$code]
    set name = f_b{$code}_lo_mhz
    echo "$name = $&value"
    let value = f_hi[$code]
    set name = f_b{$code}_hi_mhz
    echo "$name = $&value"
  end
  echo "tune_band = $&band"
  let const.j = 0
  foreach name v03 v04 v05 v06 v07 v08 v09
    let value = f_tune[j]
    set label = f_tune_{$name}_mhz
    echo "$label = $&value"
    let const.j = j + 1
  end

  * report supplies and spacing at the point nearest 562.5 MHz
  let nearest = 0
  let const.best = abs(f_tune[0] - 562.5)
  let const.j = 1
  while j < 7
    if abs(f_tune[j] - 562.5) < best
      let const.best = abs(f_tune[j] - 562.5)
      let nearest = j
    end
    let const.j = j + 1
  end
  let value = i_tune[nearest]
  echo "idd_ma = $&value"
  let value = b_tune[nearest]
  echo "buffers_ma = $&value"
  let value = q_tune[nearest]
  echo "spacing_error_deg = $&value"
end

* log the run time
rusage totcputime
.endc
.end
