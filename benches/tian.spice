* Loop gain by Tian's method
.control
* inject a voltage in series, then a current in shunt, at the probe
alter @vprobe[acmag] = 1
ac dec 40 $tian_start $tian_stop
let voltage_return = -v($probe_driver)/v($probe_load)
set voltage_plot = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 $tian_start $tian_stop
let probe_current = -i(vprobe)
let current_return = -probe_current/(probe_current + 1)

* combine the two returns
let voltage_return = {$voltage_plot}.voltage_return
let loop = (voltage_return*current_return - 1)/(voltage_return + current_return + 2)
let loop_db = db(loop)
let loop_phase_deg = 180/pi*cph(loop)
alter @iprobe[acmag] = 0
.endc
