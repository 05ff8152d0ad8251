KOKSA operating point against a settled start-up
.include ip/koksa.spice
.include benches/mic_jfet.spice
.param imic=15u
.param vg_settled={-(120p*1.2 + 160p*imic*20k)/1n}
.param t_stop=0.8
.csparam t_stop={t_stop}

* supply and reference at their values for the operating point, from 0 V in the transient
vsupply vdd 0 dc {vdd} pwl(0 0 1m {vdd})
vreference vref_in 0 dc 1.2 pwl(0 0 1m 1.2)
rreference vref_in vref 1k
.include benches/aux_idle.spice
.control
set aux_path = xaux
set fast_node = fast_shifted
set pd_node = pd_shifted
.endc

* blocks as the top level joins them, with a meter in each bias line
xcore vdd 0 vref mic mic out ctl iop icas vdd koksa_core
xota vdd 0 vref out mic ctl itail iboost ifast fast_shifted fast_shifted_n pd_shifted pd_shifted_n koksa_ota
xbias vdd 0 iop_bias icas_bias itail_bias iboost_bias ifast pd_shifted pd_shifted_n koksa_bias
xaux vdd 0 vref dvdd aux mic tap1 tap2 tap3 tap4 tap5 tap6 tap7 pd_shifted pd_shifted_n iop koksa_aux
xshift_fast vdd 0 dvdd fast fast_shifted fast_shifted_n koksa_shifter
xshift_pd vdd 0 dvdd pd pd_shifted pd_shifted_n koksa_shifter
cw_fast fast_shifted 0 10f
cw_fast_n fast_shifted_n 0 10f
cw_pd pd_shifted 0 20f
cw_pd_n pd_shifted_n 0 20f
cw_vref vref 0 30f
cw_mic mic 0 40f
cw_out_ota out 0 20f
cw_ctl ctl vdd 15f
cw_mic_aux mic 0 20f
vm_iop iop iop_bias 0
vm_icas icas icas_bias 0
vm_itail itail itail_bias 0
vm_iboost iboost iboost_bias 0

* microphone, its gate charged to the settled bias in the transient, and the load
vmeter mic drain 0
xmic drain tone 0 mic_jfet imic={imic} rgate=100meg vg0={vg_settled}
vtone tone 0 0
cload out 0 100p

.options method=gear reltol=1e-4 abstol=1e-14 rshunt=1e14 gmin=1e-15
.control
op
let op_out = v(out)
let op_mic = v(mic)
let op_ctl = v(ctl)
let op_iop = i(vm_iop)
let op_icas = i(vm_icas)
let op_itail = i(vm_itail)
let op_iboost = i(vm_iboost)
let op_imic = i(vmeter)
echo "op_out_v = $&op_out"
echo "op_ctl_v = $&op_ctl"

* start up from 0 V and average the last 20 ms
tran 100u $&t_stop 0 200u
let t_from = t_stop - 20m
let t_before = t_from - 20m
meas tran out_end avg v(out) from=$&t_from to=$&t_stop
meas tran mic_end avg v(mic) from=$&t_from to=$&t_stop
meas tran ctl_end avg v(ctl) from=$&t_from to=$&t_stop
meas tran iop_end avg i(vm_iop) from=$&t_from to=$&t_stop
meas tran icas_end avg i(vm_icas) from=$&t_from to=$&t_stop
meas tran itail_end avg i(vm_itail) from=$&t_from to=$&t_stop
meas tran iboost_end avg i(vm_iboost) from=$&t_from to=$&t_stop
meas tran imic_end avg i(vmeter) from=$&t_from to=$&t_stop
meas tran out_before avg v(out) from=$&t_before to=$&t_from

* differences from the operating point
let out_diff_uv = 1e6*(out_end - op1.op_out)
let mic_diff_uv = 1e6*(mic_end - op1.op_mic)
let ctl_diff_uv = 1e6*(ctl_end - op1.op_ctl)
let iop_diff_pct = 100*(iop_end/op1.op_iop - 1)
let icas_diff_pct = 100*(icas_end/op1.op_icas - 1)
let itail_diff_pct = 100*(itail_end/op1.op_itail - 1)
let iboost_diff_pa = 1e12*(iboost_end - op1.op_iboost)
let imic_diff_pct = 100*(imic_end/op1.op_imic - 1)
let out_drift_uv = 1e6*(out_end - out_before)
echo "out_diff_uv = $&out_diff_uv"
echo "mic_diff_uv = $&mic_diff_uv"
echo "ctl_diff_uv = $&ctl_diff_uv"
echo "iop_diff_pct = $&iop_diff_pct"
echo "icas_diff_pct = $&icas_diff_pct"
echo "itail_diff_pct = $&itail_diff_pct"
echo "iboost_diff_pa = $&iboost_diff_pa"
echo "imic_diff_pct = $&imic_diff_pct"
echo "out_drift_uv = $&out_drift_uv"
.endc
.end
