KOKSA operating point, written out as the whole-circuit benches' Newton start
.include ip/koksa.spice
.include benches/mic_jfet.spice
.param imic=30u

vsupply vdd 0 {vdd}
.include benches/fixture.spice
.include benches/aux_idle.spice
xdut vdd 0 vref mic out aux dvdd tap1 tap2 tap3 tap4 tap5 tap6 tap7 koksa
xmic drain tone 0 mic_jfet imic={imic} rgate=100meg
vtone tone 0 0

* No .nodeset here: this bench finds the state that tools/make_nodeset.py hands to the others.
.options reltol=1e-4 abstol=1e-14 rshunt=1e14 gmin=1e-15
.include benches/optran.spice
.control
op
wrnodev op_state.ic
.endc
.include benches/guard.spice
.end
