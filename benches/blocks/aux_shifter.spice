KOKSA auxiliary input, level shifter and switch gate from a logic edge
.include ip/koksa_aux.spice
.options method=gear reltol=1e-4
.csparam supply = {vdd}
.csparam logic_high = {dvdd}

* set the supplies
vsupply vdd 0 {vdd}
vlogic dvdd 0 {dvdd}

* hold aux and sense at vref
vaux aux 0 dc 1.2
vsense sense 0 dc 1.2
vreference vref 0 1.2

* close tap 1 for 20 us through the logic's output buffer and its 300 um route
vstep step 0 pulse(0 {dvdd} 2u 1n 1n 20u 100u)
xdrive1 tap1 step dvdd 0 sg13g2_buf_1
cw_tap1 tap1 0 30f

* hold the other taps open through one buffer
vopen open 0 0
xdrive_open taps_open open dvdd 0 sg13g2_buf_1
cw_taps_open taps_open 0 30f
xaux vdd 0 vref dvdd aux sense tap1 taps_open taps_open taps_open taps_open taps_open taps_open 0 vdd vdd koksa_aux

.control
set num_threads=1
save v(step) v(xaux.gate1) v(xaux.gate2) i(vsupply) i(vsense)
tran 0.1n 40u 0 10n

* A measure that fails keeps the value it had, so each one starts from -1 and a run
* whose gate never crosses voids instead of printing it.
let half_logic = logic_high/2
let half_supply = supply/2
let t_rise = -1
let t_fall = -1
meas tran t_rise trig v(step) val=$&half_logic rise=1 targ v(xaux.gate1) val=$&half_supply rise=1
meas tran t_fall trig v(step) val=$&half_logic fall=1 targ v(xaux.gate1) val=$&half_supply fall=1
if t_rise lt 0
  echo "void: gate 1 never rose past vdd/2"
  quit 1
end
if t_fall lt 0
  echo "void: gate 1 never fell past vdd/2"
  quit 1
end

* read the gate levels and the resting supply current in each state
meas tran gate_high find v(xaux.gate1) at=20u
meas tran gate_low find v(xaux.gate1) at=38u
meas tran gate_open_max max v(xaux.gate2) from=1u to=40u
meas tran idle_on avg i(vsupply) from=12u to=20u
meas tran idle_off avg i(vsupply) from=30u to=38u
if gate_high lt supply - 0.05
  echo "void: gate 1 stays below vdd while tap 1 is closed"
  quit 1
end
if gate_low gt 0.05
  echo "void: gate 1 stays above 0 V while tap 1 is open"
  quit 1
end

* charge that each edge takes from sense, less the sink's steady current
meas tran sense_rest avg i(vsense) from=1u to=1.9u
meas tran charge_close integ i(vsense) from=1.9u to=4u
meas tran charge_open integ i(vsense) from=21.9u to=24u
let charge_close_fc = 1e15*(charge_close - sense_rest*2.1e-6)
let charge_open_fc = 1e15*(charge_open - sense_rest*2.1e-6)

let rise_ns = 1e9*t_rise
let fall_ns = 1e9*t_fall
let gate_high_v = gate_high
let gate_low_mv = 1e3*gate_low
let gate_open_max_mv = 1e3*gate_open_max
let idle_on_pa = -1e12*idle_on
let idle_off_pa = -1e12*idle_off
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "gate_high_v = $&gate_high_v"
echo "gate_low_mv = $&gate_low_mv"
echo "gate_open_max_mv = $&gate_open_max_mv"
echo "idle_on_pa = $&idle_on_pa"
echo "idle_off_pa = $&idle_off_pa"
echo "charge_close_fc = $&charge_close_fc"
echo "charge_open_fc = $&charge_open_fc"
.endc
.end
