Hualock settling run
* PFD, pump, filter and bias on transistors; oscillator and divider behavioural, fitted to the ring's tuning
* curve at this corner; the gain-control logic in d_cosim. The run starts from the preset band, code and
* control voltage with the reference leading by a phase offset.
.include {{PARAMETERS}}
.include {{ROOT}}/benches/models/oscillator.spice
{{MODELS}}
.options method=trap

* Supply and reference
vdd vdd 0 {vdd}
vref refsource 0 pulse(0 {vdd} {tref} 100p 100p {0.5/fref-100p} {1/fref})
rref refsource ref_in 50

* Ties
xtielo test vdd 0 sg13g2_tielo
xtiehi en vdd 0 sg13g2_tiehi

* Analog blocks
xbias en ibias_cp ibias_vco vdd 0 bias
xpfd ref_in fb arm up upb dn dnb early late miss vdd 0 {{PFD}}
xcp up upb dn dnb code4 code3 code2 code1 code0 step1 step0 hold_pump test ibias_cp vctrl vdd 0 {{CP}}
xlpf vctrl vtune step1 step0 preset vdd 0 {{LPF}}

{{OSCILLATOR}}

* Gain-control logic, clocked by the divider output through a kit buffer
vreset rst_n 0 pwl(0 0 {trelease} 0 {trelease+100p} {vdd})
vmode1 mode1 0 0
vmode0 mode0 0 0
vband2 band_preset2 0 {vdd*bp2}
vband1 band_preset1 0 {vdd*bp1}
vband0 band_preset0 0 {vdd*bp0}
vcode4 code_preset4 0 {vdd*cp4}
vcode3 code_preset3 0 {vdd*cp3}
vcode2 code_preset2 0 {vdd*cp2}
vcode1 code_preset1 0 {vdd*cp1}
vcode0 code_preset0 0 {vdd*cp0}
xclock fb_logic fb vdd 0 sg13g2_buf_1
xreference ref_logic ref_in vdd 0 sg13g2_buf_1
alogicin [fb_logic ref_logic rst_n early late miss mode1 mode0 band_preset2 band_preset1 band_preset0
+ code_preset4 code_preset3 code_preset2 code_preset1 code_preset0]
+ [d_fb d_ref d_rst d_early d_late d_miss d_mode1 d_mode0 d_bp2 d_bp1 d_bp0 d_cp4 d_cp3 d_cp2 d_cp1 d_cp0] logic_in
alogic [d_fb d_ref d_rst d_early d_late d_miss d_mode1 d_mode0 d_bp2 d_bp1 d_bp0 d_cp4 d_cp3 d_cp2 d_cp1 d_cp0]
+ [d_step1 d_step0 d_hold d_preset d_lock d_lost d_band2 d_band1 d_band0 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_sign d_mag2 d_mag1 d_mag0] logic
alogicout [d_step1 d_step0 d_hold d_preset d_lock d_code4 d_code3 d_code2 d_code1 d_code0 d_band2 d_band1 d_band0]
+ [l_step1 l_step0 l_hold l_preset l_lock l_code4 l_code3 l_code2 l_code1 l_code0 l_band2 l_band1 l_band0] logic_out
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model logic d_cosim(simulation="{{COSIM}}" delay=10p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* Logic outputs through kit buffers
xstep1 step1 l_step1 vdd 0 sg13g2_buf_2
xstep0 step0 l_step0 vdd 0 sg13g2_buf_2
xhold hold l_hold vdd 0 sg13g2_buf_2
xpreset preset l_preset vdd 0 sg13g2_buf_2
xlock lock l_lock vdd 0 sg13g2_buf_2
xarm arm l_lock vdd 0 sg13g2_buf_1
xcode4 code4 l_code4 vdd 0 sg13g2_buf_2
xcode3 code3 l_code3 vdd 0 sg13g2_buf_2
xcode2 code2 l_code2 vdd 0 sg13g2_buf_2
xcode1 code1 l_code1 vdd 0 sg13g2_buf_2
xcode0 code0 l_code0 vdd 0 sg13g2_buf_2

* Pump hold: the logic's hold or the PFD's miss
xholdpump hold_pump hold miss vdd 0 sg13g2_or2_1

{{INITIAL}}
.tran 100p {tstop}{{UIC}}
.control
run
wrdata loop_settle.txt v(ref_in) v(fb) v(lock) v(vtune) v(step1) v(step0) v(hold_pump){{PROBES}}
.endc
