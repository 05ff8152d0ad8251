KOKSA supply-to-output attenuation
.include ip/koksa.spice
.include benches/mic_jfet.spice
.param imic=30u

vsupply vdd 0 dc {vdd} ac 1
.include benches/fixture.spice
.include benches/aux_idle.spice
xdut vdd 0 vref mic out aux dvdd tap1 tap2 tap3 tap4 tap5 tap6 tap7 fast pd koksa
xmic drain tone 0 mic_jfet imic={imic} rgate=100meg
vtone tone 0 0

.options reltol=1e-4 abstol=1e-14 rshunt=1e14 gmin=1e-15
.control
op
.endc
.include benches/guard.spice
.control
ac dec 40 100 25meg
meas ac gain_1k find vdb(out) at=1k
meas ac gain_hf max vdb(out) from=2meg to=25meg
let atten_1k_db = -gain_1k
let atten_hf_db = -gain_hf
echo "atten_1k_db = $&atten_1k_db"
echo "atten_hf_db = $&atten_hf_db"

* keep the response for the datasheet
let atten_db = -vdb(out)
set wr_singlescale
set wr_vecnames
wrdata psrr.txt atten_db
.endc
.end
