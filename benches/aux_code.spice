* Auxiliary input held at one code
.include benches/tap_drive.spice
.param tap={code > 0 ? 8 - code : 0}
.csparam tap={tap}

* logic supply
vlogic dvdd 0 {dvdd}

* Set the code's tap from DC levels through the logic's drivers, because .op, .ac and
* .noise see no clock edge and cannot reach a code through the logic.
vlevel1 level1 0 {tap == 1 ? dvdd : 0}
vlevel2 level2 0 {tap == 2 ? dvdd : 0}
vlevel3 level3 0 {tap == 3 ? dvdd : 0}
vlevel4 level4 0 {tap == 4 ? dvdd : 0}
vlevel5 level5 0 {tap == 5 ? dvdd : 0}
vlevel6 level6 0 {tap == 6 ? dvdd : 0}
vlevel7 level7 0 {tap == 7 ? dvdd : 0}
xtaps dvdd 0 level1 level2 level3 level4 level5 level6 level7
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap_drive

* fast window closed, power-down off
.include benches/modes_off.spice

* the switch-gate guard looks for the code's tap alone
.control
set aux_path = xdut.xaux
set aux_tap = $&tap
set aux_supply = vdd
set aux_acmag = 0
.endc
