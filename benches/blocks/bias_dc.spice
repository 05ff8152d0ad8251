* koksa_bias operating currents
.include ip/koksa_bias.spice
.include ip/koksa_opamp.spice
.include ip/koksa_cancel.spice
.include ip/koksa_ota.spice

* power up from 0 V
* The loads ramp on a supply of their own, so that idd is the bias alone.
vdd vdd 0 pwl(0 0 10u {vdd})
vdd_load vdd_load 0 pwl(0 0 10u {vdd})
xbias vdd 0 iop icas itail iboost ifast 0 vdd koksa_bias

* reference through its source resistance
vreference vref_in 0 1.2
rreference vref_in vref 1k    ; source resistance of the bench reference

* load each output with its next stage
* The op-amp runs as a follower and the servo sees its output at the reference. ctl is tied to the supply,
* as at power-up, which turns the cancellation source off and leaves its bias input as in use.
vm_iop iop_load iop 0
xamp vdd_load 0 vref amp_out amp_out iop_load koksa_opamp
vm_icas icas_load icas 0
xcancel vdd_load 0 vdd_load vref icas_load koksa_cancel
vm_itail itail itail_load 0
vm_iboost iboost iboost_load 0
xota vdd_load 0 vref amp_out vref vdd_load itail_load iboost_load ifast 0 vdd_load 0 vdd_load koksa_ota

* run a second copy into ideal meters to separate leakage from the diode load
vdd_meter vddm 0 pwl(0 0 10u {vdd})
xbias_meter vddm 0 iop_meter icas_meter itail_meter iboost_meter ifast_meter 0 vddm koksa_bias
vm_iop_meter iop_meter 0 {vdd-0.9}
vm_icas_meter icas_meter 0 {vdd-1.8}
vm_itail_meter itail_meter 0 0.4
vm_iboost_meter iboost_meter 0 0.4

.options method=gear reltol=1e-4

.control
echo "running 40 ms from a 10 us supply ramp"
save i(vm_iop) i(vm_icas) i(vm_itail) i(vm_iboost) i(vdd) i(vm_itail_meter) v(itail) @n.xota.xm_tail_ref.nsg13_hv_nmos[ids] @n.xbias.xmp_sense.nsg13_hv_pmos[ids] @n.xbias.xmp_kick.nsg13_hv_pmos[ids] @n.xbias.xmn_ratio.nsg13_hv_nmos[ids]
* Run 40 ms because the servo's tail diode charges its 780 um2 of gate at 75 pA and takes
* about 20 ms to carry the full itail.
tran 1u 40m 0 50u uic

* average over the last millisecond
meas tran m_iop avg i(vm_iop) from=39m to=40m
meas tran m_icas avg i(vm_icas) from=39m to=40m
meas tran m_itail avg i(vm_itail) from=39m to=40m
meas tran m_iboost avg i(vm_iboost) from=39m to=40m
meas tran m_itail_channel avg @n.xota.xm_tail_ref.nsg13_hv_nmos[ids] from=39m to=40m
meas tran m_itail_meter avg i(vm_itail_meter) from=39m to=40m
meas tran m_v_itail avg v(itail) from=39m to=40m
meas tran m_idd avg i(vdd) from=39m to=40m
meas tran m_isense avg @n.xbias.xmp_sense.nsg13_hv_pmos[ids] from=39m to=40m
meas tran m_ikick avg @n.xbias.xmp_kick.nsg13_hv_pmos[ids] from=39m to=40m
meas tran m_iref avg @n.xbias.xmn_ratio.nsg13_hv_nmos[ids] from=39m to=40m

* void the run if the reference is not up
if m_iref lt 0.5e-6
  echo "bias_dc void: reference did not start (iref = $&m_iref)"
  quit 1
end

let iop_ua = m_iop*1e6
let icas_ua = m_icas*1e6
let itail_pa = m_itail*1e12
let iboost_na = m_iboost*1e9
let itail_diode_pa = m_itail_channel*1e12
let itail_meter_pa = m_itail_meter*1e12
let idd_ua = -m_idd*1e6
let idd_with_sinks_ua = (m_iop+m_icas-m_idd)*1e6
let iref_ua = m_iref*1e6
let istart_na = (abs(m_isense)+abs(m_ikick))*1e9
let istart_pct = 100*(abs(m_isense)+abs(m_ikick))/m_iref
echo "iref_ua = $&iref_ua"
echo "iop_ua = $&iop_ua"
echo "icas_ua = $&icas_ua"
echo "itail_pa = $&itail_pa"
echo "iboost_na = $&iboost_na"
echo "itail_diode_channel_pa = $&itail_diode_pa"
echo "itail_meter_pa = $&itail_meter_pa"
echo "v_itail = $&m_v_itail"
echo "idd_ua = $&idd_ua"
echo "idd_with_sinks_ua = $&idd_with_sinks_ua"
echo "istart_na = $&istart_na"
echo "istart_pct = $&istart_pct"
.endc

.end
