* Feedback divider noise testbench

* supply
vsupply vdd 0 {vdd}

* drive a 562.5 MHz clock through a quadrature buffer stage
vclk clk_src 0 pulse(0 {vdd} 0.2n 60p 60p {0.5/562.5e6-60p} {1/562.5e6})
rclk clk_src clk_drv 50
xqbuf1 clk clk_drv 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xqbuf2 clk clk_drv vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xwclk clk 0 cparasitic c=5f

* divide by 9
vp2 p2 0 0
vp1 p1 0 0
vp0 p0 0 {vdd}
vext ext 0 0

xdut clk p2 p1 p0 ext fb vdd 0 div

* load fb with the phase detector and logic clock inputs
xpfdin fb_pfd fb vdd 0 sg13g2_inv_1
xlogicin fb_logic fb vdd 0 sg13g2_inv_1
xwfb fb 0 cparasitic c=10f

.options method=trap trtol=1 rshunt=1e12
.end
