* Loop filter noise testbench

.param vctrl=0.6

* supply
vsupply vdd 0 {vdd}

* step 0 and preset low through kit buffers
vlow low 0 0
xs1buf step1 low vdd 0 sg13g2_buf_1
xs0buf step0 low vdd 0 sg13g2_buf_1
xpresetbuf preset low vdd 0 sg13g2_buf_1

* The pump's output is open, so a noiseless 1 Gohm resistor sets the DC level of vctrl. It is over 60000
* times the filter's largest resistor and puts its pole near 4 Hz, far below the noise band.
vlevel level 0 dc {vctrl} ac 1
rlevel level vctrl 1g noisy=0

* filter and the ring's control input, as the filter bench loads it
xfilter vctrl vtune step1 step0 preset vdd 0 lpf
xvcoinput 0 vtune 0 0 sg13_lv_nmos w=20u l=0.26u ng=4 as=4.55p ad=4.55p ps=26.82u pd=26.82u

.control
set num_threads=1
set sqrnoise
op
let vtune_v = v(vtune)
echo "vtune_v = $&vtune_v"
noise v(vtune) vlevel dec 10 1k 100meg 1
print all > lpf_noise_listing.txt
setplot previous
wrdata lpf_noise_spectrum.txt onoise_spectrum
.endc
.end
