* Behavioural oscillator and divider
* Phase is tracked as the feedback's lead over an ideal reference timeline, in feedback cycles, so the
* integrator node stays small and keeps its precision over long runs. The curve is the ring's measured
* tuning curve at the corner, as pairs of vtune and oscillator frequency. The output lags the ideal edge by
* delay, the divider's own delay up to its output buffer.
.subckt oscillator_divider vtune fb vdd vss params: fref=62.5e6 ratio=9 phase0=0 cin=50f delay=0
+ v0=0.3 f0=300e6 v1=0.4 f1=350e6 v2=0.5 f2=400e6 v3=0.6 f3=450e6 v4=0.7 f4=500e6 v5=0.8 f5=550e6 v6=0.9 f6=600e6
cin vtune vss {cin}
vstart start vss pwl(0 0 1p 1)
bphase vss phase i = v(start)*(pwl(v(vtune), v0, f0, v1, f1, v2, f2, v3, f3, v4, f4, v5, f5, v6, f6)/ratio - fref)
cphase phase vss 1
rphase phase hold 1e12
vhold hold vss {phase0}
bdivider fb vss v = v(vdd)*0.5*(1+tanh(60*sin(2*pi*(fref*(time - delay) + v(phase)))))
.ends
