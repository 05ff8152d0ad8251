* Auxiliary input idle

* logic supply
vlogic dvdd 0 {dvdd}

* Hold every tap open from a DC level through one of the logic's driver cells, over the
* seven routes, to keep the microphone benches' device count down.
vtaps_open taps_open 0 0
xdrive_open taps taps_open dvdd 0 sg13g2_buf_1
cw_taps taps 0 210f
rtap1 taps tap1 1
rtap2 taps tap2 1
rtap3 taps tap3 1
rtap4 taps tap4 1
rtap5 taps tap5 1
rtap6 taps tap6 1
rtap7 taps tap7 1

* auxiliary source at the reference through its source resistance
vaux aux_in 0 1.2
raux aux_in aux 1k

* the switch-gate guard looks for every tap open
.control
set aux_path = xdut.xaux
set aux_tap = 0
set aux_supply = vdd
.endc

* fast window closed, power-down off
.include benches/modes_off.spice
