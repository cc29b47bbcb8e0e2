Ring oscillator bands and tuning with eight quadrature buffers

* supplies
vsupply vdd 0 {vdd}
vring vdd vdd_ring 0
vbuffers vdd vdd_buffers 0
venable en 0 {vdd}

* ring enable through a kit buffer, high from the start unless ring_from is 0
.param ring_from=1
vring_enable ring_enable_in 0 pwl(0 {ring_from*vdd} 2n {ring_from*vdd} 2.1n {vdd})
xring_enable ring_en ring_enable_in vdd 0 sg13g2_buf_1

* bias
xbias en ibias_cp ibias vdd 0 bias
xpump_input ibias_cp ibias_cp 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* band and tuning inputs
.param vtune_v=0.6 band2_v=1 band1_v=1 band0_v=1
.csparam supply={vdd}
* 1 runs the band-change runs below; the temperature bench sets it to 0, since no row or parameter
* of its reads the band settling or the plates, and the loop bench's runs leave them out anyway
.csparam band_change=1
* The loop bench needs only the bands that its runs reach, so it runs this deck twice and never
* whole: with vp_only=1 every band at VP (0.4 V) alone, for the band search, and then with
* band_mask holding the kept band and the band at reset (bit k for band k), those bands alone over
* the whole grid with the vtune input. Either leaves out the figures that need every point (band
* ends, the band nearest 562.5 MHz, supplies).
.csparam vp_only=0
.csparam band_mask=255

* band change at tchange, beyond every run unless a run sets it
.param tchange=1 band2_to=1 band1_to=1 band0_to=1
vband2 band2 0 pwl(0 {band2_v*vdd} {tchange} {band2_v*vdd} {tchange+1e-10} {band2_to*vdd})
vband1 band1 0 pwl(0 {band1_v*vdd} {tchange} {band1_v*vdd} {tchange+1e-10} {band1_to*vdd})
vband0 band0 0 pwl(0 {band0_v*vdd} {tchange} {band0_v*vdd} {tchange+1e-10} {band0_to*vdd})
vtune vtune 0 dc {vtune_v} ac 1

* ring
xvco vtune band2 band1 band0 ring_en p0 p45 p90 p135 n0 n45 n90 n135 ibias vdd_ring 0 vco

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
* tran is left behind in that run's plot when the next tran starts. Each grid holds
* band k at vtune 0.3 to 0.9 V in entries 7k to 7k+6, and w_grid band k at 0.1 and
* 1.1 V in entries 2k and 2k+1.
let f_grid = vector(56)*0
let w_grid = vector(16)*0
let i_grid = vector(56)*0
let b_grid = vector(56)*0
let q_grid = vector(56)*0
let failures = 0
let band = 0
let best = 0
let nearest = 0
let cin = 0
let plate_low_b7_v = 10
let plate_high_b7_v = -10
let band_settle_ns = -1
let j = 0
let k = 0
let half = $&supply/2
let whole = 0
if vp_only = 0 & band_mask = 255
  let whole = 1
end

* sweep every band over the tuning range; a point left out stays at 0 and is not printed
foreach code 0 1 2 3 4 5 6 7
  * split the code into its bits
  let bit2 = floor($code/4)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit0 = $code - 2*floor($code/2)
  alterparam band2_v = $&bit2
  alterparam band1_v = $&bit1
  alterparam band0_v = $&bit0
  foreach v 0.3 0.4 0.5 0.6 0.7 0.8 0.9
    * (ngspice's continue leaves a foreach, so a point left out is skipped by run_point)
    let run_point = floor(band_mask/2^$code) - 2*floor(band_mask/2^($code + 1))
    if vp_only > 0 & $v <> 0.4
      let run_point = 0
    end
    if run_point > 0
    alterparam vtune_v = $v
    reset
    * 14 ns moves the frequency by 0.02% at most from a 20 ns run, and the 56 points are most of the bench
    tran 20p 14n

    * measure over all whole periods after 4 ns, one or more (band 0 at ss and -40 C has
    * under three rising edges in the window)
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
    if t_first > 0 & t_second > t_first & t_last >= t_second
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
    let const.f_grid[k] = f_run
    let const.i_grid[k] = i_run
    let const.b_grid[k] = b_run
    let const.q_grid[k] = q_run
    echo "band $code vtune $v: $&f_run MHz"
    end
    let const.k = k + 1
  end
end

* Tuning beyond the pump's linear range: the pump can drive the control node from near
* ground to near the supply, and the trim's test step and the acquisition's overshoot reach
* past 0.3 to 0.9 V, so the model reads each band at 0.1 and 1.1 V too instead of holding
* its end values. Only the frequency is read there.
echo "tuning beyond the linear range"
let const.k = 0
foreach code 0 1 2 3 4 5 6 7
  let run_band = floor(band_mask/2^$code) - 2*floor(band_mask/2^($code + 1))
  if vp_only > 0 | run_band = 0
    let const.k = k + 2
  else
  let bit2 = floor($code/4)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit0 = $code - 2*floor($code/2)
  alterparam band2_v = $&bit2
  alterparam band1_v = $&bit1
  alterparam band0_v = $&bit0
  foreach v 0.1 1.1
    alterparam vtune_v = $v
    reset
    tran 20p 16n
    let t_first = -1
    let t_second = -1
    let t_last = -1
    meas tran t_first when v(p0)=$&half rise=1 td=4n
    meas tran t_second when v(p0)=$&half rise=2 td=4n
    meas tran t_last when v(p0)=$&half rise=last
    * The slowest bands at 0.1 V run near 3.5 ns a period at tt and slower at ss and -40 C,
    * so the run lasts 16 ns and one whole period after 4 ns is enough (band 1 at tt reads
    * within 0.1% of a 40 ns run's mean).
    let f_run = 0
    if t_first > 0 & t_second > t_first & t_last >= t_second
      let periods = floor((t_last - t_first)/(t_second - t_first) + 0.5)
      let f_run = periods/(t_last - t_first)/1e6
    else
      let const.failures = const.failures + 1
    end
    let const.w_grid[k] = f_run
    echo "band $code vtune $v: $&f_run MHz"
    let const.k = k + 1
  end
  end
end

* pick the band whose centre lies nearest 562.5 MHz
if whole > 0
let const.band = 0
let const.best = abs(log(sqrt(f_grid[0]*f_grid[6])/562.5))
let const.k = 1
while k < 8
  let distance = abs(log(sqrt(f_grid[7*k]*f_grid[7*k + 6])/562.5))
  if distance < best
    let const.best = distance
    let const.band = k
  end
  let const.k = k + 1
end

* pick the point of that band nearest 562.5 MHz
let const.nearest = 7*band
let const.best = abs(f_grid[7*band] - 562.5)
let const.j = 1
while j < 7
  if abs(f_grid[7*band + j] - 562.5) < best
    let const.best = abs(f_grid[7*band + j] - 562.5)
    let const.nearest = 7*band + j
  end
  let const.j = j + 1
end
end

* Time the settling after a band change at 0.6 V, from band 0 to band 7, where every
* switched-out plate must settle, and back. The runs last 100 ns so that band 0 at ss and
* -40 C still gives sixteen edges after the change. The frequency has settled from the first rising
* edge of p0 after which every period stays within 0.5% of the mean of the last eight; one
* count of the band search is about 0.7%.
if band_change > 0 & whole > 0
echo "band change"
alterparam ring_from = 1
alterparam vtune_v = 0.6
alterparam tchange = 10e-9
let const.band_settle_ns = -1
foreach from 0 7
  let from_bit = $from/7
  let to_bit = 1 - from_bit
  alterparam band2_v = $&from_bit
  alterparam band1_v = $&from_bit
  alterparam band0_v = $&from_bit
  alterparam band2_to = $&to_bit
  alterparam band1_to = $&to_bit
  alterparam band0_to = $&to_bit
  reset
  tran 20p 100n
  let t_change = 10.1e-9
  let t_final = -1
  meas tran t_final when v(p0)=$&half rise=last
  let edges = vector(80)*0
  let count = 0
  let t_edge = t_change
  while t_edge < t_final & count < 80
    let t_from = t_edge + 1e-12
    meas tran t_edge when v(p0)=$&half rise=1 td=$&t_from
    let edges[count] = t_edge
    let count = count + 1
  end
  let settle_run = -1
  if count >= 16
    let steady = (edges[count - 1] - edges[count - 9])/8
    let s = count - 1
    while s > 0
      if abs(edges[s] - edges[s - 1] - steady) > 0.005*steady
        break
      end
      let s = s - 1
    end
    if count - 1 - s >= 8
      let settle_run = (edges[s] - t_change)*1e9
    end
  end
  echo "band $from changed at 10 ns: settled after $&settle_run ns"
  if settle_run < 0
    let const.failures = const.failures + 1
  end
  if settle_run > const.band_settle_ns
    let const.band_settle_ns = settle_run
  end

  * Every plate is out after the change to band 7 and has settled over the last 40 ns.
  if $from = 0
    foreach bank 0 1 2
      foreach node p0 n0 p45 n45 p90 n90 p135 n135
        let plate_low = 10
        let plate_high = -10
        meas tran plate_low min v(xvco.bank{$bank}_{$node}) from=60n to=100n
        meas tran plate_high max v(xvco.bank{$bank}_{$node}) from=60n to=100n
        if plate_low > 9 | plate_high < -9
          let const.failures = const.failures + 1
        end
        if plate_low < plate_low_b7_v
          let const.plate_low_b7_v = plate_low
        end
        if plate_high > plate_high_b7_v
          let const.plate_high_b7_v = plate_high
        end
      end
    end
  end
end
alterparam tchange = 1
end

* Take the vtune input capacitance from a small-signal run at 10 MHz at each tuning
* voltage, and keep the largest.
echo "vtune input"
alterparam ring_from = 1
if vp_only = 0
foreach v 0.3 0.4 0.5 0.6 0.7 0.8 0.9
  alterparam vtune_v = $v
  reset
  ac lin 1 10meg 10meg
  let c_run = -imag(i(vtune))/(2*pi*10e6)*1e15
  if c_run > const.cin
    let const.cin = c_run
  end
  echo "vtune $v: $&c_run fF"
end
end
if cin <= 0 & vp_only = 0
  let const.failures = const.failures + 1
end

* print the figures, or only an error if any measurement failed
if failures > 0
  echo "error = 1"
else
  let const.k = 0
  foreach code 0 1 2 3 4 5 6 7
    if whole > 0
      let value = f_grid[7*$code]
      set name = f_b{$code}_lo_mhz
      echo "$name = $&value"
      let value = f_grid[7*$code + 6]
      set name = f_b{$code}_hi_mhz
      echo "$name = $&value"
    end
    foreach volts 030 040 050 060 070 080 090
      let value = f_grid[k]
      set name = f_b{$code}_v{$volts}_mhz
      if value > 0
        echo "$name = $&value"
      end
      let const.k = k + 1
    end
    let value = w_grid[2*$code]
    set name = f_b{$code}_v010_mhz
    if value > 0
      echo "$name = $&value"
    end
    let value = w_grid[2*$code + 1]
    set name = f_b{$code}_v110_mhz
    if value > 0
      echo "$name = $&value"
    end
  end
  if vp_only = 0
    echo "cin_ff = $&cin"
  end
  if whole > 0
  echo "tune_band = $&band"
  let const.j = 0
  foreach name v03 v04 v05 v06 v07 v08 v09
    let value = f_grid[7*band + j]
    set label = f_tune_{$name}_mhz
    echo "$label = $&value"
    let const.j = j + 1
  end

  * report supplies and spacing at the point nearest 562.5 MHz
  let value = i_grid[nearest]
  echo "idd_ma = $&value"
  let value = b_grid[nearest]
  echo "buffers_ma = $&value"
  let value = q_grid[nearest]
  echo "spacing_error_deg = $&value"
  if band_change > 0
    echo "band_settle_ns = $&band_settle_ns"
    echo "plate_low_b7_v = $&plate_low_b7_v"
    echo "plate_high_b7_v = $&plate_high_b7_v"
  end
  end
end

.endc
.end
