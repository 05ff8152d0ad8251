KOKSA auxiliary input turned off, attenuation at code 0 against code 1
.include ip/koksa.spice
.include benches/mic_jfet.spice
.param imic=30u with_mic=1 code=1
.csparam with_mic={with_mic}

vsupply vdd 0 {vdd}
.include benches/fixture.spice
.include benches/aux_code.spice
xdut vdd 0 vref mic out aux dvdd tap1 tap2 tap3 tap4 tap5 tap6 tap7 fast pd koksa

* auxiliary source at the reference through its source resistance
vaux aux_in 0 dc 1.2 ac 1
raux aux_in aux 1k

* the bench microphone
xmic drain tone 0 mic_jfet imic={imic} rgate=100meg
vtone tone 0 0

.options reltol=1e-4 abstol=1e-14 rshunt=1e14 gmin=1e-15
.control
op
.endc
.include benches/aux_guard.spice
.control
* gain from aux to out at code 1
ac lin 1 1k 1k
let gain_on_db = db(v(out)/v(aux))
echo "gain_on_db = $&gain_on_db"
set gain_on = $&gain_on_db

* open tap 7 for code 0
alter vlevel7 dc = 0
set aux_tap = 0
op
.endc
.include benches/aux_guard.spice
.control
ac lin 1 1k 1k
let gain_off_db = db(v(out)/v(aux))
let atten_db = $gain_on - gain_off_db
echo "gain_off_db = $&gain_off_db"
echo "atten_db = $&atten_db"
.endc
.end
