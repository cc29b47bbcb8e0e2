* Behavioural loop blocks for the development bench
* Digital PFD with a 200 ps reset path and the clear input; early, late and miss stay low.
.subckt pfd_ideal ref_in fb arm clear up upb dn dnb early late miss vdd vss
ain [ref_in fb vdd clear] [dref dfb one dclear] sense
aup one dref null reset uplogic uplogicb register
adn one dfb null reset dnlogic dnlogicb register
areset [uplogic dnlogic] both reset_and
aclear [both dclear] reset reset_or
aout [uplogic uplogicb dnlogic dnlogicb] [up upb dn dnb] drive
rearly early vss 1k
rlate late vss 1k
rmiss miss vss 1k
.model sense adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model register d_dff(clk_delay=50p set_delay=50p reset_delay=50p rise_delay=10p fall_delay=10p)
.model reset_and d_and(rise_delay=200p fall_delay=10p)
.model reset_or d_or(rise_delay=10p fall_delay=10p)
.model drive dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends

* Pump current 25 uA at code 16, times the gain step plus one, held off by hold
.subckt cp_ideal up upb dn dnb code4 code3 code2 code1 code0 step1 step0 hold test ibias out vdd vss
bpump vss out i = 25u/16*(16*v(code4)+8*v(code3)+4*v(code2)+2*v(code1)+v(code0))/v(vdd)
+ *(1+(2*v(step1)+v(step0))/v(vdd))*((v(up)-v(dn))/v(vdd)*(1-v(hold)/v(vdd)) + v(test)/v(vdd))
rbias ibias vss 10k
.ends

* Third-order filter with the zero resistor set by the gain step and a 0.4 V preset
.subckt lpf_ideal vctrl vtune step1 step0 preset vdd vss
c2 vctrl vss 0.7p
bzero vctrl c1node i = (v(vctrl)-v(c1node))*sqrt(1+max(0,(2*v(step1)+v(step0))/v(vdd)))/16k
c1 c1node vss 38p
bpreset c1node vss i = v(preset)/v(vdd)*(v(c1node)-0.4)/200
r3 vctrl vtune 10k
c3 vtune vss 0.3p
.ends
