Hualock settling run
* The PFD, pump, filter and bias are transistors, and the oscillator and divider are behavioural, fitted to the
* ring's tuning curve at the corner. The logic runs in d_cosim with the band and code overridden.
.include {{PARAMETERS}}
.include {{ROOT}}/benches/models/oscillator.spice
{{MODELS}}
.options method=trap klu

* Supply and reference
vdd vdd 0 {vdd}
{{REFERENCE}}
rref refsource ref_in 50

* Ties
xtielo tie_low vdd 0 sg13g2_tielo
xtiehi en vdd 0 sg13g2_tiehi

* Analog blocks
xbias en ibias_cp ibias_vco vdd 0 bias
xpfd ref_in fb arm clear up upb dn dnb early late miss vdd 0 {{PFD}}
xcp up upb dn dnb code4 code3 code2 code1 code0 step1 step0 hold_pump tie_low ibias_cp vctrl vdd 0 {{CP}}
xlpf vctrl vtune step1 step0 {{PRESET}} vdd 0 {{LPF}}

{{OSCILLATOR}}

* Static logic settings
* The settings enter as digital ties, because bridges would sample them at every time point. The list runs top
* bit first: mode, nsel, band override, band, trim override, code. The calibration clock is tied low, since the
* calibration counter is idle with both overrides set.
ahigh d_one high_tie
alow d_zero low_tie
.model high_tie d_pullup
.model low_tie d_pulldown

* Gain-control logic, clocked by the divider output through a kit buffer
vreset rst_n 0 pwl(0 0 {trelease} 0 {trelease+100p} {vdd})
xclock fb_logic fb vdd 0 sg13g2_buf_1
xreference ref_logic ref_in vdd 0 sg13g2_buf_1
alogicin [fb_logic ref_logic rst_n early late miss] [d_fb d_ref d_rst d_early d_late d_miss] logic_in
alogic [d_fb d_ref d_zero d_rst d_early d_late d_miss {{SETTINGS}}]
+ [d_pfd_clear d_bias_en d_divider3 d_divider2 d_divider1 d_divider0 d_step1 d_step0 d_hold d_test d_preset d_lock d_lost
+ d_cal_done d_cal_fail d_band2 d_band1 d_band0 d_code4 d_code3 d_code2 d_code1 d_code0] logic
alogicout [d_step1 d_step0 d_hold d_pfd_clear d_preset d_lock d_code4 d_code3 d_code2 d_code1 d_code0]
+ [l_step1 l_step0 l_hold l_pfd_clear l_preset l_lock l_code4 l_code3 l_code2 l_code1 l_code0] logic_out
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model logic d_cosim(simulation="{{COSIM}}" delay=10p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* Logic outputs through kit buffers
xstep1 step1 l_step1 vdd 0 sg13g2_buf_2
xstep0 step0 l_step0 vdd 0 sg13g2_buf_2
xhold hold l_hold vdd 0 sg13g2_buf_2
xclear clear l_pfd_clear vdd 0 sg13g2_buf_1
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
* XSPICE lowers trtol to 1 for the whole deck, and the deck relies on it. The static phase error is the small
* difference of the up and down charges in each cycle, and with trtol 2 or 7 the pump's pulses are integrated
* coarsely enough to move it by 7 to 25 ps at tt and to stall a phase step some 60 ps short of zero.
run
wrdata {{OUTPUT}} v(ref_in) v(fb) v(lock) v(vtune) v(step1) v(step0) v(hold_pump){{PROBES}}
.endc
