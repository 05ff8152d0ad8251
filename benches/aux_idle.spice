* Auxiliary input idle
.include benches/tap_drive.spice

* logic supply
vlogic dvdd 0 {dvdd}

* hold every tap open from a DC level through the logic's drivers
vtaps_open taps_open 0 0
xtaps dvdd 0 taps_open taps_open taps_open taps_open taps_open taps_open taps_open
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap_drive

* auxiliary source at the reference through its source resistance
vaux aux_in 0 1.2
raux aux_in aux 1k

* the switch-gate guard looks for every tap open
.control
set aux_path = xdut.xaux
set aux_tap = 0
set aux_supply = vdd
.endc
