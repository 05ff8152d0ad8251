* KOKSA preamplifier
.include koksa_core.spice
.include koksa_ota.spice
.include koksa_bias.spice
.include koksa_aux.spice

.subckt koksa vdd vss vref mic out aux dvdd tap1 tap2 tap3 tap4 tap5 tap6 tap7 fast pd
* fast loop and cancellation source, sensed at the pad
xcore vdd vss vref mic mic out ctl iop icas vdd koksa_core

* servo
xota vdd vss vref out mic ctl itail iboost ifast fast_shifted fast_shifted_n pd_shifted pd_shifted_n koksa_ota

* bias
xbias vdd vss iop icas itail iboost ifast pd_shifted pd_shifted_n koksa_bias

* auxiliary input, summed at the sense node
xaux vdd vss vref dvdd aux mic tap1 tap2 tap3 tap4 tap5 tap6 tap7 pd_shifted pd_shifted_n iop koksa_aux

* shift the fast window and power-down to vdd
xshift_fast vdd vss dvdd fast fast_shifted fast_shifted_n koksa_shifter
xshift_pd vdd vss dvdd pd pd_shifted pd_shifted_n koksa_shifter

* estimated routes between blocks
cw_vref vref vss 30f
cw_mic mic vss 40f
cw_out_ota out vss 20f
* Return the ctl route to vdd because it runs over a vdd shield; any part of it on vss breaks the supply rejection.
cw_ctl ctl vdd 15f
cw_mic_aux mic vss 20f
cw_fast fast_shifted vss 10f
cw_fast_n fast_shifted_n vss 10f
cw_pd pd_shifted vss 20f
cw_pd_n pd_shifted_n vss 20f
.ends koksa
