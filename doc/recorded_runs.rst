Recorded runs
=============

These runs back the design review's findings that no row covers directly. Each was made on the
schematic with the command shown, at the state of the project in which this file last changed,
and its output is quoted as printed. Run them again with the same make target.

Bench microphones
-----------------

The JFET's own gate charges read zero, so only the linear 160 pF, 120 pF and 720 pF capacitors
act (Design review, first review, row 10). The two microphone files agree at 1 kHz within 0.7 % on the source
voltage and the drain current for the same tone. The JFET's DC current reads 2.3 % high because
ngspice puts gmin across its junctions, which lifts the gate through 10 GΩ (Design notes, Whole circuit and benches).

``make mic-check``::

   signoff sim signoff/koksa.toml mic --corner tt --at imic=15u,30u
   mic tt imic=15u: jfet_qgs_c=0, jfet_qgd_c=0, imic_jfet_ua=15.342, imic_linear_ua=15, source_per_tone_jfet=0.35997, source_per_tone_linear=0.35766, drain_na_per_tone_jfet=18010, drain_na_per_tone_linear=17894
   mic tt imic=30u: jfet_qgs_c=0, jfet_qgd_c=0, imic_jfet_ua=30.679, imic_linear_ua=30, source_per_tone_jfet=0.61347, source_per_tone_linear=0.61158, drain_na_per_tone_jfet=30682, drain_na_per_tone_linear=30588
   Not a sign-off. Configured netlists; runs in build/signoff/koksa.sim.mic/spec

Supply paths at 1 kHz
---------------------

The supply is split three ways: the op-amp's own supply pin, the supply shared by the
cancellation source and the servo (C_int ties M_c's gate to it), and the bias. The servo and
cancellation path carries almost all of the 0.6 mV/V, against a budget of 1.2 mV/V in all
(Design review, first review, row 3). The op-amp's share is 0.003 mV/V and the bias's 0.02 mV/V.

``make psrr-paths``::

   signoff sim signoff/koksa.toml psrr_paths --corner tt --at imic=15u,30u
   psrr_paths tt imic=15u: amp_mv_per_v=0.0027125, servo_mv_per_v=0.51443, bias_mv_per_v=0.015398, total_mv_per_v=0.52803, total_atten_db=65.547
   psrr_paths tt imic=30u: amp_mv_per_v=0.0031354, servo_mv_per_v=0.59447, bias_mv_per_v=0.019207, total_mv_per_v=0.61218, total_atten_db=64.263
   Not a sign-off. Schematic of koksa_core, koksa_ota, koksa_bias; runs in build/signoff/koksa.sim.psrr_paths/spec

Largest noise contributors at ff_hot
------------------------------------

The two halves of R_deg lead, at 12.7 µVrms each, then M_c and the servo's devices, then the
op-amp's input pair (Design review, first review, row 7). Each figure is one device's whole output noise from
100 Hz to 10 kHz, from ngspice's integrated noise.

``make noise-contributors``::

   signoff sim signoff/koksa.toml noise --corner ff_hot --at imic=30u
   noise ff_hot imic=30u: vn_uvrms=23.942, largest_uvrms=12.701, devices_uvrms=23.942
   row noise, met on the schematic: 23.9416 uVrms (at most 30) at ff_hot imic=30u
   Not a sign-off. Schematic of koksa_core, koksa_ota, koksa_bias; runs in build/signoff/koksa.sim.noise/spec
   cat build/signoff/koksa.sim.noise/spec/noise/ff_hot_imic_30u/post.log
   contributor 1: n.xdut.xcore.xcancel.xr_deg2.nr1 12.701 uVrms
   contributor 2: n.xdut.xcore.xcancel.xr_deg1.nr1 12.701 uVrms
   contributor 3: n.xdut.xcore.xcancel.xm_source.nsg13_hv_pmos 6.176 uVrms
   contributor 4: n.xdut.xota.xm_load.nsg13_hv_pmos 5.559 uVrms
   contributor 5: n.xdut.xota.xm_load_ref.nsg13_hv_pmos 5.334 uVrms
   contributor 6: n.xdut.xota.xm_in_out.nsg13_hv_nmos 4.960 uVrms
   contributor 7: n.xdut.xcore.xopamp.xm_in_n.nsg13_hv_pmos 4.341 uVrms
   contributor 8: n.xdut.xcore.xopamp.xm_in_p.nsg13_hv_pmos 4.332 uVrms
   contributor 9: n.xdut.xota.xm_in_ref.nsg13_hv_nmos 4.229 uVrms
   contributor 10: n.xdut.xcore.xopamp.xm_mirror_d.nsg13_hv_nmos 3.827 uVrms
   largest_uvrms = 12.7013
   devices_uvrms = 23.9416

Operating-point guard
---------------------

The OTA's tail is opened in a copy of the project by tests/faults/ota_tail_open.patch. Without
its tail the servo cannot hold the output, and the noise bench voids its run instead of
printing a figure (Design review, first review, row 9). ``make check`` runs this in CI.

``make void-check``::

   tests/void_check.sh
   void-check: noise bench at tt, 30 uA, with the OTA's tail opened
   noise tt imic=30u: ngspice: exit code 1; see build/signoff/koksa.sim.noise/spec/noise/tt_imic_30u/run.log
   row noise, not measured: 1 of 1 runs gave no value: at tt imic=30u, ngspice: exit code 1; see build/signoff/koksa.sim.noise/spec/noise/tt_imic_30u/run.log
   Not a sign-off. Schematic of koksa_core, koksa_ota, koksa_bias; runs in build/signoff/koksa.sim.noise/spec
   void: sense off by 0.000351906 V, out off by 0.689293 V, microphone current off by 1.73298E-06
   void-check: PASS, the noise bench voided its run
