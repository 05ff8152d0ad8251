KOKSA auxiliary input, tap string against Rf, switch on-resistance and sink
.include ip/koksa_aux.spice
.options method=gear reltol=1e-4
.csparam logic_high = {dvdd}

* set the supplies
vsupply vdd 0 {vdd}
vlogic dvdd 0 {dvdd}

* hold aux 10 mV above sense, both near vref
vaux aux 0 dc 1.21
vsense sense 0 dc 1.2 ac 0
vreference vref 0 1.2
hsink sink_noise 0 vsense 1

* make 4kT at the corner's temperature, scaled by 1e20 into volts
bfour_kt four_kt 0 v=4*1.380649e-3*(temper + 273.15)

* drive the tap controls from DC levels through the logic's output buffers
vtap1 in1 0 0
vtap2 in2 0 0
vtap3 in3 0 0
vtap4 in4 0 0
vtap5 in5 0 0
vtap6 in6 0 0
vtap7 in7 0 0
xdrive1 tap1 in1 dvdd 0 sg13g2_buf_1
xdrive2 tap2 in2 dvdd 0 sg13g2_buf_1
xdrive3 tap3 in3 dvdd 0 sg13g2_buf_1
xdrive4 tap4 in4 dvdd 0 sg13g2_buf_1
xdrive5 tap5 in5 dvdd 0 sg13g2_buf_1
xdrive6 tap6 in6 dvdd 0 sg13g2_buf_1
xdrive7 tap7 in7 dvdd 0 sg13g2_buf_1
xaux vdd 0 vref dvdd aux sense tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 vdd vdd koksa_aux

* make Rf as the core draws it, across the same 10 mV
vrf_top rf_top 0 dc 1.21
vrf_bottom rf_bottom 0 dc 1.2
xr_feedback1 rf_top rf_1      0 rppd w=1u l=193.4u
xr_feedback2 rf_1   rf_2      0 rppd w=1u l=193.4u
xr_feedback3 rf_2   rf_3      0 rppd w=1u l=193.4u
xr_feedback4 rf_3   rf_bottom 0 rppd w=1u l=193.4u

.control
set num_threads=1

* keep the figures shared between analyses in the const plot
let rf = 0
let rsink = 0
let sink_white = 0
let err_worst = 0

* Every operating point is checked against the code before it is read, because a failed one
* falls back to a transient operating point and can leave a shifter's latch at either state.
echo "aux_string: every tap open"
op
let supply = v(vdd)
let wrong = 0
foreach tap 1 2 3 4 5 6 7
  let gate = v(xaux.gate$tap)
  if gate gt 0.1
    let wrong = wrong + 1
  end
end
if wrong gt 0
  echo "void: $&wrong switch gates are high with every tap open"
  quit 1
end
let rf = 0.01/(-i(vrf_top))
let rf_kohm = rf/1000
let isink_ua = -1e6*i(vsense)
let rsink = 1.2/(-i(vsense))
let rsink_kohm = rsink/1000
let aux_off_pa = -1e12*i(vaux)
let sink_white = rf*sqrt(1e-20*v(four_kt)*9900/rsink)
echo "rf_kohm = $&rf_kohm"
echo "isink_ua = $&isink_ua"
echo "rsink_kohm = $&rsink_kohm"
echo "aux_off_pa = $&aux_off_pa"

echo "aux_string: sink noise at the output, 100 Hz to 10 kHz"
noise v(sink_noise) vsense dec 20 100 10k
let sink_vn_uvrms = 1e6*rf*onoise_total
let sink_flicker_squared = (1e-6*sink_vn_uvrms)^2 - sink_white^2
let sink_flicker_uvrms = 1e6*sqrt(sink_flicker_squared*(sink_flicker_squared gt 0))
echo "sink_vn_uvrms = $&sink_vn_uvrms"
echo "sink_flicker_uvrms = $&sink_flicker_uvrms"

foreach tap 7 6 5 4 3 2 1
  let code = 8 - $tap
  echo "aux_string: code $&code, tap $tap closed"
  alter vtap$tap dc = $&logic_high
  op
  let code = 8 - $tap
  let supply = v(vdd)
  let wrong = 0
  foreach other 1 2 3 4 5 6 7
    let gate = v(xaux.gate$other)
    if $other eq $tap
      if gate lt supply - 0.05
        let wrong = wrong + 1
      end
    else
      if gate gt 0.05
        let wrong = wrong + 1
      end
    end
  end
  if wrong gt 0
    echo "void: $&wrong switch gates are not as code $&code needs"
    quit 1
  end
  let iaux = -i(vaux)
  let raux = 0.01/iaux
  let raux_kohm = raux/1000
  let ron_ohm = (v(xaux.string$tap) - v(sense))/iaux
  let err_db = 20*log10(rf/raux) - 3*(code - 1)
  echo "raux_kohm_$&code = $&raux_kohm"
  echo "ron_ohm_$&code = $&ron_ohm"
  echo "err_db_$&code = $&err_db"
  if abs(err_db) gt err_worst
    let err_worst = abs(err_db)
  end
  alter vtap$tap dc = 0
end
echo "aux_err_db = $&err_worst"
.endc
.end
