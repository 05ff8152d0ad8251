* koksa_bias restart after a long power-down
.include ip/koksa_bias.spice
.include ip/koksa_opamp.spice
.include ip/koksa_cancel.spice
.include ip/koksa_ota.spice
.param t_pd=1 t_stop={t_pd + 60m}
.csparam t_pd={t_pd} t_stop={t_stop}

vsupply vdd 0 {vdd}
vreference vref_in 0 1.2
rreference vref_in vref 1k

* Hold power-down from DC and release it at t_pd. The points 100 ns and 1 us after the edge are
* breakpoints that bring the time step down from the 1 ms of the power-down phase.
vpd pd 0 dc {vdd} pwl(0 {vdd} {t_pd} {vdd} {t_pd + 100n} 0 {t_pd + 1u} 0)
vpd_n pd_n 0 dc 0 pwl(0 0 {t_pd} 0 {t_pd + 100n} {vdd} {t_pd + 1u} {vdd})

* bias with its real loads
xbias vdd 0 iop icas itail iboost ifast pd pd_n koksa_bias
vm_iop iop_load iop 0
vm_icas icas_load icas 0
vm_itail itail itail_load 0
vm_iboost iboost iboost_load 0
xamp vdd 0 vref amp amp iop_load koksa_opamp
xcancel vdd 0 vdd vref icas_load koksa_cancel
xota vdd 0 vref amp vref vdd itail_load iboost_load ifast 0 vdd pd pd_n koksa_ota

* Give every node the 0.01 pS shunt of the whole-circuit benches, because in power-down the
* op-amp's and the servo's inner nodes are held by leakage alone and gmin stepping fails without it.
.options method=gear reltol=1e-4 abstol=1e-14 itl1=1000 rshunt=1e14

.control
* void the run unless the operating point has everything off
op
let iref = @n.xbias.xmn_ratio.nsg13_hv_nmos[ids]
let idd_pd_na = -1e9*i(vsupply)
let iop_pd_pa = 1e12*i(vm_iop)
let itail_pd_pa = 1e12*i(vm_itail)
echo "iref_pd_pa = $&iref"
echo "idd_pd_na = $&idd_pd_na"
echo "iop_pd_pa = $&iop_pd_pa"
echo "itail_pd_pa = $&itail_pd_pa"
if iref gt 1e-9 or v(xbias.kick) gt 0.5
  echo "bias_wake void: the operating point is not powered down (iref $&iref A)"
  quit 1
end

* hold power-down for t_pd, then release it
save i(vm_iop) i(vm_itail) i(vsupply) xbias.kick
tran 10u $&t_stop 0 1m

* time from release until each current stays within 1 % of its final value
meas tran iop_final avg i(vm_iop) from={t_stop - 5m} to={t_stop - 1u}
meas tran itail_final avg i(vm_itail) from={t_stop - 5m} to={t_stop - 1u}
meas tran idd_before avg i(vsupply) from={t_pd - 10m} to=$&t_pd
let iop_error = abs(i(vm_iop)/iop_final - 1)
let itail_error = abs(i(vm_itail)/itail_final - 1)
meas tran iop_last find time when iop_error=0.01 cross=last
meas tran itail_last find time when itail_error=0.01 cross=last
let t_iop_ms = 1000*(iop_last - t_pd)
let t_itail_ms = 1000*(itail_last - t_pd)
let iop_ua = 1e6*iop_final
let itail_pa = 1e12*itail_final
let idd_before_na = -1e9*idd_before
echo "idd_before_release_na = $&idd_before_na"
echo "iop_final_ua = $&iop_ua"
echo "itail_final_pa = $&itail_pa"
echo "t_iop_ms = $&t_iop_ms"
echo "t_itail_ms = $&t_itail_ms"
.endc
.end
