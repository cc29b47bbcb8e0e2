* Feedback divider testbench

.param fclk = 1.6g
.param sel2 = 0
.param sel1 = 0
.param sel0 = 0
.param selext = 0

* supply the divider apart to measure its power
vsupply vdd 0 {vdd}
vdivider vdd_div 0 {vdd}
vground vss 0 0

* drive the clock through a quadrature buffer stage
vclk clk_src 0 pulse(0 {vdd} 0.2n 60p 60p {0.5/fclk-60p} {1/fclk})
rclk clk_src clk_drv 50
xqbuf1 clk clk_drv vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xqbuf2 clk clk_drv vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xwclk clk vss cparasitic c=5f

* select the ratio
vp2 p2 0 {vdd*sel2}
vp1 p1 0 {vdd*sel1}
vp0 p0 0 {vdd*sel0}
vext ext 0 {vdd*selext}

xdut clk p2 p1 p0 ext fb vdd_div vss div

* load fb with the phase detector and logic clock inputs
xpfdin fb_pfd fb vdd vss sg13g2_inv_1
xlogicin fb_logic fb vdd vss sg13g2_inv_1
xwfb fb vss cparasitic c=10f

.options method=trap trtol=1
* 1 leaves out the ratio runs and measures only the power and delays at 562.5 MHz
.csparam delays_only=0

.control
set num_threads=1
save v(vdd) v(vdd_div) v(clk) v(fb) v(xdut.mod0) i(vdivider)

* measure the fb period over two cycles after one and a half output periods, unless only the delays are
* asked for (the loop and temperature benches read only tclk_fb_ps and tbuf_ps)
if delays_only = 0
foreach speed 1.6e9 0.2e9
  alterparam fclk = $speed
  foreach setting 6 7 8 9 4 15
    if $setting lt 8
      let code = $setting - 4
      alterparam selext = 1
      alterparam sel2 = 0
    else
      let code = $setting - 8
      alterparam selext = 0
      let bit2 = floor(code / 4)
      alterparam sel2 = $&bit2
    end
    let bit1 = floor(code / 2) - 2 * floor(code / 4)
    let bit0 = code - 2 * floor(code / 2)
    alterparam sel1 = $&bit1
    alterparam sel0 = $&bit0
    echo "div: N = $setting at $speed Hz"
    reset
    let tclk = 1 / $speed
    let tstop = 0.2n + 4.6 * $setting * tclk
    let tmax = tclk / 10
    tran $&tmax $&tstop 0 $&tmax uic
    let half = v(vdd)[0] / 2
    let r2 = -1
    let r3 = -1
    let r4 = -1

    * take three edges after 1.5 output periods, so that a start-up glitch on fb is never counted
    let settle = 1.5 * $setting * tclk
    meas tran r2 when v(fb)=half rise=1 td=$&settle
    meas tran r3 when v(fb)=half rise=2 td=$&settle
    meas tran r4 when v(fb)=half rise=3 td=$&settle
    if (r2 lt 0) | (r3 lt 0) | (r4 lt 0)
      echo "error = 1"
    else
      let spread = abs(r3 - r2 - (r4 - r3)) / tclk
      let ratio = (r4 - r2) / 2 / tclk
      if spread gt 0.1
        echo "error = 1"
      end
      if $speed gt 1e9
        echo "n{$setting}_ratio = $&ratio"
      else
        echo "n{$setting}_ratio_200 = $&ratio"
      end
    end
  end
end
end

* measure the power at 562.5 MHz with N = 9
echo "div: power"
alterparam fclk = 562.5e6
alterparam selext = 0
alterparam sel2 = 0
alterparam sel1 = 0
alterparam sel0 = 1
reset
tran 0.1n 100n 0 0.1n uic
let half = v(vdd)[0] / 2
let r2 = -1
let r6 = -1
meas tran r2 when v(fb)=half rise=2
meas tran r6 when v(fb)=half rise=6
if (r2 lt 0) | (r6 lt 0)
  echo "error = 1"
else
  let idiv = 1
  meas tran idiv avg i(vdivider) from=r2 to=r6
  if idiv ge 0
    echo "error = 1"
  else
    let pdiv_uw = -idiv * v(vdd_div)[0] * 1e6
    echo "pdiv_uw = $&pdiv_uw"
  end
end

* time each clock edge and the output buffer's input to the fb edge, over four fb cycles
let tclk = 1 / 562.5e6
let delays = 0
let buffer_delays = 0
let found = 0
foreach edge 2 3 4 5
  let t_fb = -1
  let t_clk = -1
  let t_mod = -1
  meas tran t_fb when v(fb)=half rise=$edge
  let t_from = t_fb - tclk
  meas tran t_clk when v(clk)=half rise=1 td=$&t_from
  meas tran t_mod when v(xdut.mod0)=half rise=1 td=$&t_from
  if (t_fb gt 0) & (t_clk gt t_from) & (t_clk lt t_fb) & (t_mod gt t_clk) & (t_mod lt t_fb)
    let delays = delays + t_fb - t_clk
    let buffer_delays = buffer_delays + t_fb - t_mod
    let found = found + 1
  end
end
if found lt 4
  echo "error = 1"
else
  let tclk_fb_ps = delays / 4 * 1e12
  let tbuf_ps = buffer_delays / 4 * 1e12
  echo "tclk_fb_ps = $&tclk_fb_ps"
  echo "tbuf_ps = $&tbuf_ps"
end
.endc

.end
