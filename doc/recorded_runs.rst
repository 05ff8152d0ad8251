Recorded runs
=============

These runs back the design review's findings that no row covers directly. Each was made with the
command shown and its output is quoted as printed. The runs up to "The model and the C_int
fault" were made before the auxiliary input was fitted (commit 0774199), and each run of the
auxiliary input's sections names the commit it was made at. Runs through signoff/koksa.toml or benches/blocks/corners.toml simulate the
extracted core once ``make gds`` has drawn it, and the schematics of the servo OTA and the bias.
signoff's row lines then still read "met on the schematic", while its last line names only
koksa_ota and koksa_bias as schematics.
Block benches simulate their block's schematic. Run them again with the same make target.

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
cancellation path carries almost all of the 1.5 mV/V, which is over the plan's budget of
1.2 mV/V in all (Design review, first review, row 3) on the extracted core (Design notes, Plan
budgets left open). The op-amp's share is 0.008 mV/V and the bias's 0.02 mV/V.

``make psrr-paths``::

   signoff sim signoff/koksa.toml psrr_paths --corner tt --at imic=15u,30u
   psrr_paths tt imic=15u: amp_mv_per_v=0.0067391, servo_mv_per_v=1.348, bias_mv_per_v=0.019984, total_mv_per_v=1.3647, total_atten_db=57.299
   psrr_paths tt imic=30u: amp_mv_per_v=0.0081364, servo_mv_per_v=1.4989, bias_mv_per_v=0.024, total_mv_per_v=1.5197, total_atten_db=56.365
   Not a sign-off. Schematic of koksa_ota, koksa_bias; runs in build/signoff/koksa.sim.psrr_paths/spec

Largest noise contributors at ff_hot
------------------------------------

The two halves of R_deg lead, at 12.7 µVrms each, then the servo OTA's pair and mirror at 5.9
to 6.1 µVrms each, then the op-amp's NMOS mirror (Design review, first review, row 7). Each
figure is one device's whole output noise from 100 Hz to 10 kHz, from ngspice's integrated
noise. The extraction names the core's devices by number (x220 and x24 are R_deg's halves, x98
and x94 the op-amp's mirror, x95 and x18 segments of Rf).

``make noise-contributors``::

   signoff sim signoff/koksa.toml noise --corner ff_hot --at imic=30u
   noise ff_hot imic=30u: vn_uvrms=24.435, largest_uvrms=12.678, devices_uvrms=24.435
   row noise, met on the schematic: 24.4354 uVrms (at most 30) at ff_hot imic=30u
   Not a sign-off. Schematic of koksa_ota, koksa_bias; runs in build/signoff/koksa.sim.noise/spec
   cat build/signoff/koksa.sim.noise/spec/noise/ff_hot_imic_30u/post.log
   contributor 1: n.xdut.xcore.x220.nr1 12.678 uVrms
   contributor 2: n.xdut.xcore.x24.nr1 12.678 uVrms
   contributor 3: n.xdut.xota.xm_load.nsg13_hv_pmos 6.146 uVrms
   contributor 4: n.xdut.xota.xm_in_out.nsg13_hv_nmos 5.991 uVrms
   contributor 5: n.xdut.xota.xm_load_ref.nsg13_hv_pmos 5.953 uVrms
   contributor 6: n.xdut.xota.xm_in_ref.nsg13_hv_nmos 5.946 uVrms
   contributor 7: n.xdut.xcore.x98.nsg13_hv_nmos 3.865 uVrms
   contributor 8: n.xdut.xcore.x94.nsg13_hv_nmos 3.863 uVrms
   contributor 9: n.xdut.xcore.x95.nr1 2.893 uVrms
   contributor 10: n.xdut.xcore.x18.nr1 2.893 uVrms
   largest_uvrms = 12.6785
   devices_uvrms = 24.4354

Operating-point guard
---------------------

The OTA's tail is opened in a copy of the project by tests/faults/ota_tail_open.patch. Without
its tail the servo cannot hold the output, and the noise bench voids its run instead of
printing a figure (Design review, first review, row 9). The check runs on the schematic,
because a fresh copy has no GDS. ``make check`` runs this in CI.

``make void-check``::

   tests/void_check.sh
   void-check: copying the project to /tmp/tmp.J02nQVkRio
   void-check: noise bench on the schematic at tt, 30 uA, with the OTA's tail opened
   noise tt imic=30u: ngspice: exit code 1; see build/signoff/koksa.sim.noise/spec/noise/tt_imic_30u/run.log
   row noise, not measured: 1 of 1 runs gave no value: at tt imic=30u, ngspice: exit code 1; see build/signoff/koksa.sim.noise/spec/noise/tt_imic_30u/run.log
   Not a sign-off. Schematic of koksa_core, koksa_ota, koksa_bias; runs in build/signoff/koksa.sim.noise/spec
   void: sense off by 0.0992424 V, out off by 1.19852 V, microphone current off by 0.000488847
   void-check: PASS, the noise bench voided its run

Start-up beyond the 1 ms ramp
-----------------------------

The bias alone and the whole circuit start from a 100 ms supply ramp and recover from a
brown-out (vdd held at 1.0 V for 1 ms, then back) at ss_cold and ff_hot (Design review, review
of the first cut, case 16). t_settle_ms is the time from the end of the ramp or the brown-out
until out stays within 100 mV of vref, and is negative where out settles before the ramp ends.
t_iop_ms and t_itail_ms are the bias's times to within 10 % of its settled currents. Every run
ends within 1.9 mV of vref. The slowest recovery is 253 ms (ss_cold, 15 µA, brown-out).

``make restart`` (run here with two jobs)::

   benches/blocks/restart.sh | tools/run_sims.sh restart 2
   ok   001 bias_restart ss_cold --at ramp=100m:  iop_last=0.061633, itail_last=0.062329, iop_end=1.1706e-07, itail_end=9.0754e-07, t_iop_ms=-38.367, t_itail_ms=-37.671, err_pct=9.0754e-05
   ok   002 restart ss_cold --at ramp=100m --at imic=15u:  t_last=0.23386, out_end=1.1986, imic_end=1.5031e-05, t_settle_ms=133.86, vout_err_mv=1.383, imic_ua=15.031
   ok   003 restart ss_cold --at ramp=100m --at imic=30u:  t_last=0.27048, out_end=1.1992, imic_end=3.0072e-05, t_settle_ms=170.48, vout_err_mv=0.751, imic_ua=30.072
   ok   004 bias_restart ss_cold --at brownout=1:  iop_last=0.052046, itail_last=0.052594, iop_end=1.1643e-07, itail_end=9.1388e-07, t_iop_ms=0.04623, t_itail_ms=0.5937, err_pct=9.1388e-05
   ok   005 restart ss_cold --at brownout=1 --at imic=15u:  t_last=0.65473, out_end=1.1986, imic_end=1.5006e-05, t_settle_ms=252.73, vout_err_mv=1.373, imic_ua=15.006
   ok   006 restart ss_cold --at brownout=1 --at imic=30u:  t_last=0.64731, out_end=1.1993, imic_end=3.0024e-05, t_settle_ms=245.31, vout_err_mv=0.733, imic_ua=30.024
   ok   007 bias_restart ff_hot --at ramp=100m:  iop_last=0.044388, itail_last=0.045375, iop_end=8.8112e-07, itail_end=3.7236e-07, t_iop_ms=-55.612, t_itail_ms=-54.625, err_pct=8.8112e-05
   ok   008 restart ff_hot --at ramp=100m --at imic=15u:  t_last=0.094123, out_end=1.1981, imic_end=1.504e-05, t_settle_ms=-5.8772, vout_err_mv=1.891, imic_ua=15.04
   ok   009 restart ff_hot --at ramp=100m --at imic=30u:  t_last=0.13438, out_end=1.1992, imic_end=3.0272e-05, t_settle_ms=34.382, vout_err_mv=0.752, imic_ua=30.272
   ok   010 bias_restart ff_hot --at brownout=1:  iop_last=0.052012, itail_last=0.052412, iop_end=8.811e-07, itail_end=3.6516e-07, t_iop_ms=0.0115, t_itail_ms=0.41176, err_pct=8.811e-05
   ok   011 restart ff_hot --at brownout=1 --at imic=15u:  t_last=0.58743, out_end=1.1981, imic_end=1.5032e-05, t_settle_ms=185.43, vout_err_mv=1.889, imic_ua=15.032
   ok   012 restart ff_hot --at brownout=1 --at imic=30u:  t_last=0.56825, out_end=1.1992, imic_end=3.0327e-05, t_settle_ms=166.25, vout_err_mv=0.761, imic_ua=30.328

Crossings of the specification's ranges
---------------------------------------

Each block's shortest bench and the whole circuit's function, loop, servo, psrr, dc, bass and
vowel benches run at both biases where they take one, without mismatch, at eight crossings:
ss at 3.0 V and 0 °C, ss at 2.6 V and 70 °C, ff at 2.6 V and 70 °C, ff at 3.0 V and 0 °C, ss
transistors with bcs passives (ss_bcs, 2.6 V, 0 °C), ff transistors with wcs passives (ff_wcs,
3.0 V, 70 °C), and sf and fs at 2.8 V and 27 °C. Every row's figure holds at every crossing.
The least phase margin is 69.3° (loop, ss_bcs, 15 µA), the least supply attenuation at 1 kHz
54.7 dB (ss_bcs, 30 µA), the gain spans 19.00 to 20.85 dB, the largest output DC error after
start-up is 13.4 mV (ss at 70 °C, 30 µA) and the slowest start-up 348 ms (ff_wcs, 30 µA). The
op-amp's mirror keeps at least 172.7 mV from triode (ff_wcs), and the boost trips 83 to 135 mV
from vref at sense.

In the first batch the core_loop_break bench stopped twice (ss at 3.0 V, 0 °C, and ss_bcs),
because the extracted core leaves resistor bodies floating and the bench had no node shunt
(Design notes, Layout). The bench now sets ``rshunt=1e14``, and its eight crossings were run
again in a second batch.

``make crossings`` (run here with five jobs)::

   benches/blocks/crossings.sh | tools/run_sims.sh crossings 5
   ok   001 opamp_open_loop ss_cold --at vdd=3.0:  idd=3.4001e-05, vout_op=1.1998, gm1_us=49.286, gm2_us=479.55, idd_ua=34.001, mirror_margin_mv=351.1, mirror_vdss_mv=360.14, drain_p_mv=711.24, a0_db=106.05, a1k_db=54.626, gbw_hz=4.4103e+05, phase_gbw=-121.61, pm_open_deg=58.389, add1k_db=-70.606, psrr_1k_db=125.23, swing_low=0.012574, swing_high=2.9883
   ok   002 cancel_source ss_cold --at vdd=3.0:  drop15=1.2099, drop30=1.6747, drop41=2.0006, ctl_15_v=1.7901, ctl_30_v=1.3253, ctl_41_v=0.99941, imax_ctl09=4.4247e-05, imax_ctl09_ua=44.247, imax_any=4.8835e-05, imax_any_ua=48.835, cgg_ctl_pf=10.576, rout30_1k=8.3091e+09, rout30_gohm=8.3091, gvdd30_1k=1.6776e-10, out_per_vdd_mv=0.033552, vn30_uvrms=17.89, rout15_1k=8.5711e+09, rout15_gohm=8.5711
   FAIL 003 core_loop_break ss_cold --at vdd=3.0: core_loop_break ss_cold vdd=3.0: the measure ugf_hz, loop_phase found nothing, and other figures rest on it; see build/runs/crossings/003/spec/core_loop_break/ss_cold_vdd_3.0/run.log Not a sign-off. Configured netlists; runs in build/runs/crossings/003/spec
   ok   004 ota_dc ss_cold --at vdd=3.0:  i_supply_na=9.6324, gm_s=8.2134e-10, offset_v=1.1999, i_sink=-9.9639e-11, i_source=9.9271e-11, gm_ns=0.82134, offset_mv=-0.077, i_sink_pa=99.639, i_source_pa=99.271, i_plus=-9.9489e-11, i_minus=9.9234e-11, linear_plus_pct=24.226, linear_minus_pct=24.164, trip_hi=1.1133, trip_lo=1.3028, i_pull=-6.9982e-09, i_push=9.0021e-09, i_dead_max=-5.715e-14, i_dead_min=-5.7792e-14, boost_trip_hi_mv=86.726, boost_trip_lo_mv=102.77, boost_pull_na=6.9982, boost_push_na=9.0021, h_dc=0.49972, lowpass_hz=29.826..29.826, h_100=0.23386, h_200=0.0818, h_10k=2.8496e-05, divider=0.49972, lowpass_100_db=-12.621 and 2 more
   ok   005 bias_dc ss_cold --at vdd=3.0:  m_iop=8.285e-07, m_icas=8.2852e-07, m_itail=6.2343e-11, m_iboost=7.4802e-10, m_itail_channel=6.2342e-11, m_itail_meter=6.2343e-11, m_v_itail=0.40258, m_idd=-1.1469e-06, m_isense=8.2892e-11, m_ikick=5.7721e-17, m_iref=8.4243e-07, iref_ua=0.84243, iop_ua=0.8285, icas_ua=0.82852, itail_pa=62.343, iboost_na=0.74802, itail_diode_channel_pa=62.342, itail_meter_pa=62.343, v_itail=0.40258, idd_ua=1.1469, idd_with_sinks_ua=2.8039, istart_na=0.082892, istart_pct=0.0098397
   ok   006 function ss_cold --at vdd=3.0 --at imic=15u --samples 0:  vout_err_mv=1.944..3.853, t_settle_ms=321.04, drift_mv=2.6481e-05, gain_db=20.74, imic_ua=15.004
   ok   007 function ss_cold --at vdd=3.0 --at imic=30u --samples 0:  vout_err_mv=1.2554..4.8555, t_settle_ms=329.11, drift_mv=7.8143e-06, gain_db=20.737, imic_ua=30.016
   ok   008 loop ss_cold --at vdd=3.0 --at imic=15u --samples 0:  ugf_hz=1.3253e+05, loop_phase=-108.05, pm_deg=71.95, ugf_khz=132.53
   ok   009 loop ss_cold --at vdd=3.0 --at imic=30u --samples 0:  ugf_hz=1.3311e+05, loop_phase=-107.06, pm_deg=72.938, ugf_khz=133.11
   ok   010 servo ss_cold --at vdd=3.0 --at imic=15u --samples 0:  i_tail_pa=62.345, ugf_hz=7.3977, loop_phase=-106.83, pm_deg=73.172, gain_1k=20.74, f_low_hz=5.9274
   ok   011 servo ss_cold --at vdd=3.0 --at imic=30u --samples 0:  i_tail_pa=62.345, ugf_hz=7.9348, loop_phase=-108.02, pm_deg=71.985, gain_1k=20.737, f_low_hz=6.2844
   ok   012 psrr ss_cold --at vdd=3.0 --at imic=15u --samples 0:  gain_1k=-57.995, gain_hf=-56.518, atten_1k_db=57.995, atten_hf_db=56.518
   ok   013 psrr ss_cold --at vdd=3.0 --at imic=30u --samples 0:  gain_1k=-57.125, gain_hf=-56.58, atten_1k_db=57.125, atten_hf_db=56.58
   ok   014 dc ss_cold --at vdd=3.0 --at imic=15u --samples 0:  vout_err_mv=1.6396, sense_err_mv=0.17993
   ok   015 dc ss_cold --at vdd=3.0 --at imic=30u --samples 0:  vout_err_mv=1.0848, sense_err_mv=0.17994
   ok   016 bass ss_cold --at vdd=3.0 --at imic=15u --samples 0:  tone_v=0.10712, out_mean=1.1974, out_before=1.1974, reference=1.2, out_peak=1.6207, out_trough=0.77401, vout_err_mv=2.625, shift_mv=-0.98537, drift_mv=-0.002, swing_v=0.84667
   ok   017 bass ss_cold --at vdd=3.0 --at imic=30u --samples 0:  tone_v=0.062556, out_mean=1.1982, out_before=1.1982, reference=1.2, out_peak=1.6214, out_trough=0.77488, vout_err_mv=1.836, shift_mv=-0.75123, drift_mv=-0.001, swing_v=0.84651
   ok   018 vowel ss_cold --at vdd=3.0 --at imic=15u --samples 0:  tone_v=0.095815, out_mean=1.1977, out_before=1.1978, reference=1.2, out_peak=1.7661, out_trough=0.91346, vout_err_mv=2.267, shift_mv=-0.62739, drift_mv=-0.076, peak_v=0.56608, trough_v=0.28654
   ok   019 vowel ss_cold --at vdd=3.0 --at imic=30u --samples 0:  tone_v=0.055952, out_mean=1.1985, out_before=1.1986, reference=1.2, out_peak=1.7668, out_trough=0.91423, vout_err_mv=1.505, shift_mv=-0.42022, drift_mv=-0.075, peak_v=0.56676, trough_v=0.28576
   ok   020 opamp_open_loop ss_cold --at temp=70:  idd=3.4e-05, vout_op=1.1997, gm1_us=41.781, gm2_us=408.41, idd_ua=34, mirror_margin_mv=252.95, mirror_vdss_mv=400.49, drain_p_mv=653.43, a0_db=102.64, a1k_db=53.182, gbw_hz=3.7102e+05, phase_gbw=-123.47, pm_open_deg=56.531, add1k_db=-68.761, psrr_1k_db=121.94, swing_low=0.025119, swing_high=2.508
   ok   021 cancel_source ss_cold --at temp=70:  drop15=1.1351, drop30=1.6178, drop41=1.9598, ctl_15_v=1.4649, ctl_30_v=0.98222, ctl_41_v=0.64022, imax_ctl09=3.2659e-05, imax_ctl09_ua=32.659, imax_any=4.6013e-05, imax_any_ua=46.013, cgg_ctl_pf=10.294, rout30_1k=6.5153e+09, rout30_gohm=6.5153, gvdd30_1k=4.2635e-10, out_per_vdd_mv=0.08527, vn30_uvrms=19.525, rout15_1k=7.6884e+09, rout15_gohm=7.6884
   ok   022 core_loop_break ss_cold --at temp=70:  preset=1.6177, out_err_mv=5.0887e-06, ugf_hz=1.2591e+05, loop_phase=-106.41, gain_10k_db=24.939, pm_deg=73.594, ugf_khz=125.91
   ok   023 ota_dc ss_cold --at temp=70:  i_supply_na=12.023, gm_s=8.1574e-10, offset_v=1.2, i_sink=-1.2511e-10, i_source=1.2484e-10, gm_ns=0.81574, offset_mv=0.012, i_sink_pa=125.11, i_source_pa=124.84, i_plus=-1.247e-10, i_minus=1.2445e-10, linear_plus_pct=30.573, linear_minus_pct=30.512, trip_hi=1.0958, trip_lo=1.3345, i_pull=-8.7747e-09, i_push=1.03e-08, i_dead_max=3.1385e-14, i_dead_min=-4.6216e-14, boost_trip_hi_mv=104.24, boost_trip_lo_mv=134.49, boost_pull_na=8.7747, boost_push_na=10.3, h_dc=0.4998, lowpass_hz=35.366..35.366, h_100=0.2897, h_200=0.10869, h_10k=4.347e-05, divider=0.4998, lowpass_100_db=-10.761 and 2 more
   ok   024 bias_dc ss_cold --at temp=70:  m_iop=9.9894e-07, m_icas=9.9895e-07, m_itail=7.5648e-11, m_iboost=9.0753e-10, m_itail_channel=7.5642e-11, m_itail_meter=7.5637e-11, m_v_itail=0.27078, m_idd=-1.3764e-06, m_isense=1.5996e-10, m_ikick=2.8852e-14, m_iref=1.0099e-06, iref_ua=1.0099, iop_ua=0.99894, icas_ua=0.99895, itail_pa=75.648, iboost_na=0.90753, itail_diode_channel_pa=75.642, itail_meter_pa=75.637, v_itail=0.27078, idd_ua=1.3764, idd_with_sinks_ua=3.3743, istart_na=0.15999, istart_pct=0.015843
   ok   025 function ss_cold --at temp=70 --at imic=15u --samples 0:  vout_err_mv=1.376..3.6191, t_settle_ms=226.82, drift_mv=3.4497e-05, gain_db=20.846, imic_ua=15.022
   ok   026 function ss_cold --at temp=70 --at imic=30u --samples 0:  vout_err_mv=0.72825..13.409, t_settle_ms=252.11, drift_mv=0.00042973, gain_db=20.845, imic_ua=30.209
   ok   027 loop ss_cold --at temp=70 --at imic=15u --samples 0:  ugf_hz=1.2677e+05, loop_phase=-108.01, pm_deg=71.989, ugf_khz=126.77
   ok   028 loop ss_cold --at temp=70 --at imic=30u --samples 0:  ugf_hz=1.2733e+05, loop_phase=-106.96, pm_deg=73.036, ugf_khz=127.33
   ok   029 servo ss_cold --at temp=70 --at imic=15u --samples 0:  i_tail_pa=75.649, ugf_hz=6.944, loop_phase=-103.41, pm_deg=76.587, gain_1k=20.846, f_low_hz=5.7658
   ok   030 servo ss_cold --at temp=70 --at imic=30u --samples 0:  i_tail_pa=75.649, ugf_hz=7.5479, loop_phase=-104.56, pm_deg=75.44, gain_1k=20.843, f_low_hz=6.1885
   ok   031 psrr ss_cold --at temp=70 --at imic=15u --samples 0:  gain_1k=-57.783, gain_hf=-55.982, atten_1k_db=57.783, atten_hf_db=55.982
   ok   032 psrr ss_cold --at temp=70 --at imic=30u --samples 0:  gain_1k=-56.532, gain_hf=-56.014, atten_1k_db=56.532, atten_hf_db=56.014
   ok   033 dc ss_cold --at temp=70 --at imic=15u --samples 0:  vout_err_mv=1.2984, sense_err_mv=0.2812
   ok   034 dc ss_cold --at temp=70 --at imic=30u --samples 0:  vout_err_mv=0.60627, sense_err_mv=0.28121
   ok   035 bass ss_cold --at temp=70 --at imic=15u --samples 0:  tone_v=0.10546, out_mean=1.1979, out_before=1.1979, reference=1.2, out_peak=1.6211, out_trough=0.77468, vout_err_mv=2.061, shift_mv=-0.76248, drift_mv=-0.002, swing_v=0.84642
   ok   036 bass ss_cold --at temp=70 --at imic=30u --samples 0:  tone_v=0.06155, out_mean=1.1988, out_before=1.1988, reference=1.2, out_peak=1.6219, out_trough=0.77567, vout_err_mv=1.166, shift_mv=-0.55819, drift_mv=-0.002, swing_v=0.84624
   ok   037 vowel ss_cold --at temp=70 --at imic=15u --samples 0:  tone_v=0.094325, out_mean=1.1987, out_before=1.1988, reference=1.2, out_peak=1.7669, out_trough=0.91464, vout_err_mv=1.279, shift_mv=0.019517, drift_mv=-0.076, peak_v=0.56693, trough_v=0.28536
   ok   038 vowel ss_cold --at temp=70 --at imic=30u --samples 0:  tone_v=0.055052, out_mean=1.1996, out_before=1.1996, reference=1.2, out_peak=1.7677, out_trough=0.91553, vout_err_mv=0.426, shift_mv=0.18183, drift_mv=-0.074, peak_v=0.56768, trough_v=0.28447
   ok   039 opamp_open_loop ff_hot --at vdd=2.6:  idd=3.4e-05, vout_op=1.1997, gm1_us=43.459, gm2_us=421.56, idd_ua=34, mirror_margin_mv=172.72, mirror_vdss_mv=386.41, drain_p_mv=559.12, a0_db=99.134, a1k_db=55.245, gbw_hz=4.3968e+05, phase_gbw=-132.07, pm_open_deg=47.934, add1k_db=-67.233, psrr_1k_db=122.48, swing_low=0.039401, swing_high=2.4701
   ok   040 cancel_source ff_hot --at vdd=2.6:  drop15=0.94819, drop30=1.3478, drop41=1.6255, ctl_15_v=1.6518, ctl_30_v=1.2523, ctl_41_v=0.97448, imax_ctl09=4.3714e-05, imax_ctl09_ua=43.714, imax_any=4.9419e-05, imax_any_ua=49.419, cgg_ctl_pf=10.86, rout30_1k=7.446e+09, rout30_gohm=7.446, gvdd30_1k=2.7714e-10, out_per_vdd_mv=0.055428, vn30_uvrms=21.144, rout15_1k=8.2134e+09, rout15_gohm=8.2134
   ok   041 core_loop_break ff_hot --at vdd=2.6:  preset=1.3477, out_err_mv=-2.1276e-05, ugf_hz=1.3805e+05, loop_phase=-110.79, gain_10k_db=27.784, pm_deg=69.214, ugf_khz=138.05
   ok   042 ota_dc ff_hot --at vdd=2.6:  i_supply_na=14.755, gm_s=1.0143e-09, offset_v=1.1996, i_sink=-1.5342e-10, i_source=1.5233e-10, gm_ns=1.0143, offset_mv=-0.405, i_sink_pa=153.42, i_source_pa=152.33, i_plus=-1.5294e-10, i_minus=1.5196e-10, linear_plus_pct=30.158, linear_minus_pct=29.965, trip_hi=1.1, trip_lo=1.3305, i_pull=-1.0881e-08, i_push=1.2955e-08, i_dead_max=-1.9831e-13, i_dead_min=-7.1154e-13, boost_trip_hi_mv=100.03, boost_trip_lo_mv=130.54, boost_pull_na=10.881, boost_push_na=12.955, h_dc=0.49992, lowpass_hz=54.377..54.377, h_100=0.45613, h_200=0.20677, h_10k=0.00011868, divider=0.49992, lowpass_100_db=-6.8183 and 2 more
   ok   043 bias_dc ff_hot --at vdd=2.6:  m_iop=1.2642e-06, m_icas=1.2642e-06, m_itail=9.6328e-11, m_iboost=1.1524e-09, m_itail_channel=9.6323e-11, m_itail_meter=9.5942e-11, m_v_itail=0.19363, m_idd=-1.7393e-06, m_isense=1.6387e-09, m_ikick=1.808e-13, m_iref=1.2749e-06, iref_ua=1.2749, iop_ua=1.2642, icas_ua=1.2642, itail_pa=96.328, iboost_na=1.1524, itail_diode_channel_pa=96.323, itail_meter_pa=95.942, v_itail=0.19363, idd_ua=1.7393, idd_with_sinks_ua=4.2677, istart_na=1.6389, istart_pct=0.12854
   ok   044 function ff_hot --at vdd=2.6 --at imic=15u --samples 0:  vout_err_mv=1.446..2.7817, t_settle_ms=147.01, drift_mv=5.4655e-05, gain_db=19.113, imic_ua=15.02
   ok   045 function ff_hot --at vdd=2.6 --at imic=30u --samples 0:  vout_err_mv=0.29188..2.4047, t_settle_ms=152.03, drift_mv=0.0011552, gain_db=19.111, imic_ua=30.202
   ok   046 loop ff_hot --at vdd=2.6 --at imic=15u --samples 0:  ugf_hz=1.6111e+05, loop_phase=-110.67, pm_deg=69.325, ugf_khz=161.11
   ok   047 loop ff_hot --at vdd=2.6 --at imic=30u --samples 0:  ugf_hz=1.6196e+05, loop_phase=-109.89, pm_deg=70.106, ugf_khz=161.96
   ok   048 servo ff_hot --at vdd=2.6 --at imic=15u --samples 0:  i_tail_pa=96.334, ugf_hz=10.66, loop_phase=-103.42, pm_deg=76.578, gain_1k=19.113, f_low_hz=8.8589
   ok   049 servo ff_hot --at vdd=2.6 --at imic=30u --samples 0:  i_tail_pa=96.334, ugf_hz=11.672, loop_phase=-104.67, pm_deg=75.327, gain_1k=19.11, f_low_hz=9.5664
   ok   050 psrr ff_hot --at vdd=2.6 --at imic=15u --samples 0:  gain_1k=-56.583, gain_hf=-56.818, atten_1k_db=56.583, atten_hf_db=56.818
   ok   051 psrr ff_hot --at vdd=2.6 --at imic=30u --samples 0:  gain_1k=-55.522, gain_hf=-56.849, atten_1k_db=55.522, atten_hf_db=56.849
   ok   052 dc ff_hot --at vdd=2.6 --at imic=15u --samples 0:  vout_err_mv=1.5611, sense_err_mv=0.39737
   ok   053 dc ff_hot --at vdd=2.6 --at imic=30u --samples 0:  vout_err_mv=1.0624, sense_err_mv=0.39738
   ok   054 bass ff_hot --at vdd=2.6 --at imic=15u --samples 0:  tone_v=0.12495, out_mean=1.1967, out_before=1.1967, reference=1.2, out_peak=1.6156, out_trough=0.77752, vout_err_mv=3.323, shift_mv=-1.7618, drift_mv=-0.001, swing_v=0.83804
   ok   055 bass ff_hot --at vdd=2.6 --at imic=30u --samples 0:  tone_v=0.072683, out_mean=1.1975, out_before=1.1975, reference=1.2, out_peak=1.6159, out_trough=0.77885, vout_err_mv=2.485, shift_mv=-1.4207, drift_mv=0, swing_v=0.83702
   ok   056 vowel ff_hot --at vdd=2.6 --at imic=15u --samples 0:  tone_v=0.11175, out_mean=1.203, out_before=1.2031, reference=1.2, out_peak=1.7671, out_trough=0.92059, vout_err_mv=3.017, shift_mv=4.5782, drift_mv=-0.073, peak_v=0.56711, trough_v=0.27941
   ok   057 vowel ff_hot --at vdd=2.6 --at imic=30u --samples 0:  tone_v=0.06501, out_mean=1.2038, out_before=1.2038, reference=1.2, out_peak=1.7674, out_trough=0.92154, vout_err_mv=3.755, shift_mv=4.8193, drift_mv=-0.074, peak_v=0.56738, trough_v=0.27846
   ok   058 opamp_open_loop ff_hot --at temp=0:  idd=3.4001e-05, vout_op=1.1998, gm1_us=51.323, gm2_us=496.61, idd_ua=34.001, mirror_margin_mv=268.7, mirror_vdss_mv=347.31, drain_p_mv=616.01, a0_db=104.99, a1k_db=56.709, gbw_hz=5.2205e+05, phase_gbw=-130.7, pm_open_deg=49.305, add1k_db=-70.865, psrr_1k_db=127.57, swing_low=0.023582, swing_high=2.9776
   ok   059 cancel_source ff_hot --at temp=0:  drop15=1.0231, drop30=1.4064, drop41=1.6744, ctl_15_v=1.9769, ctl_30_v=1.5936, ctl_41_v=1.3256, imax_ctl09=5.1536e-05, imax_ctl09_ua=51.536, imax_any=5.2702e-05, imax_any_ua=52.702, cgg_ctl_pf=11.17, rout30_1k=8.5206e+09, rout30_gohm=8.5206, gvdd30_1k=1.4936e-10, out_per_vdd_mv=0.029873, vn30_uvrms=19.363, rout15_1k=8.7808e+09, rout15_gohm=8.7808
   ok   060 core_loop_break ff_hot --at temp=0:  preset=1.323, out_err_mv=6.864, ugf_hz=1.6313e+05, loop_phase=-109.63, gain_10k_db=29.317, pm_deg=70.368, ugf_khz=163.12
   ok   061 ota_dc ff_hot --at temp=0:  i_supply_na=11.832, gm_s=1.0224e-09, offset_v=1.2, i_sink=-1.218e-10, i_source=1.2144e-10, gm_ns=1.0224, offset_mv=0.035, i_sink_pa=121.8, i_source_pa=121.44, i_plus=-1.217e-10, i_minus=1.2138e-10, linear_plus_pct=23.806, linear_minus_pct=23.745, trip_hi=1.117, trip_lo=1.2994, i_pull=-8.7085e-09, i_push=1.1424e-08, i_dead_max=3.3303e-14, i_dead_min=2.7713e-14, boost_trip_hi_mv=82.953, boost_trip_lo_mv=99.436, boost_pull_na=8.7085, boost_push_na=11.424, h_dc=0.49988, lowpass_hz=45.827..45.827, h_100=0.38626, h_200=0.16218, h_10k=8.1588e-05, divider=0.49988, lowpass_100_db=-8.2625 and 2 more
   ok   062 bias_dc ff_hot --at temp=0:  m_iop=1.052e-06, m_icas=1.0521e-06, m_itail=7.9359e-11, m_iboost=9.5123e-10, m_itail_channel=7.9358e-11, m_itail_meter=7.9294e-11, m_v_itail=0.32139, m_idd=-1.4542e-06, m_isense=1.6935e-09, m_ikick=6.1785e-16, m_iref=1.0668e-06, iref_ua=1.0668, iop_ua=1.052, icas_ua=1.0521, itail_pa=79.359, iboost_na=0.95123, itail_diode_channel_pa=79.358, itail_meter_pa=79.294, v_itail=0.32138, idd_ua=1.4542, idd_with_sinks_ua=3.5583, istart_na=1.6935, istart_pct=0.15874
   ok   063 function ff_hot --at temp=0 --at imic=15u --samples 0:  vout_err_mv=1.4974..2.7375, t_settle_ms=210.53, drift_mv=4.8679e-05, gain_db=19.007, imic_ua=15.002
   ok   064 function ff_hot --at temp=0 --at imic=30u --samples 0:  vout_err_mv=1.0704..3.0097, t_settle_ms=209.43, drift_mv=2.554e-05, gain_db=19.004, imic_ua=30.007
   ok   065 loop ff_hot --at temp=0 --at imic=15u --samples 0:  ugf_hz=1.6905e+05, loop_phase=-110.7, pm_deg=69.298, ugf_khz=169.05
   ok   066 loop ff_hot --at temp=0 --at imic=30u --samples 0:  ugf_hz=1.6995e+05, loop_phase=-109.98, pm_deg=70.019, ugf_khz=169.95
   ok   067 servo ff_hot --at temp=0 --at imic=15u --samples 0:  i_tail_pa=79.365, ugf_hz=11.402, loop_phase=-106.89, pm_deg=73.105, gain_1k=19.007, f_low_hz=9.1424
   ok   068 servo ff_hot --at temp=0 --at imic=30u --samples 0:  i_tail_pa=79.367, ugf_hz=12.3, loop_phase=-108.19, pm_deg=71.815, gain_1k=19.004, f_low_hz=9.7369
   ok   069 psrr ff_hot --at temp=0 --at imic=15u --samples 0:  gain_1k=-56.548, gain_hf=-57.331, atten_1k_db=56.548, atten_hf_db=57.331
   ok   070 psrr ff_hot --at temp=0 --at imic=30u --samples 0:  gain_1k=-55.715, gain_hf=-57.389, atten_1k_db=55.715, atten_hf_db=57.389
   ok   071 dc ff_hot --at temp=0 --at imic=15u --samples 0:  vout_err_mv=1.4098, sense_err_mv=0.21683
   ok   072 dc ff_hot --at temp=0 --at imic=30u --samples 0:  vout_err_mv=1.4178, sense_err_mv=0.21693
   ok   073 bass ff_hot --at temp=0 --at imic=15u --samples 0:  tone_v=0.12703, out_mean=1.1969, out_before=1.1969, reference=1.2, out_peak=1.6158, out_trough=0.7777, vout_err_mv=3.126, shift_mv=-1.7162, drift_mv=0, swing_v=0.83809
   ok   074 bass ff_hot --at temp=0 --at imic=30u --samples 0:  tone_v=0.073982, out_mean=1.1975, out_before=1.1975, reference=1.2, out_peak=1.6159, out_trough=0.77875, vout_err_mv=2.534, shift_mv=-0.91687, drift_mv=0, swing_v=0.83718
   ok   075 vowel ff_hot --at temp=0 --at imic=15u --samples 0:  tone_v=0.11362, out_mean=1.2014, out_before=1.2015, reference=1.2, out_peak=1.7656, out_trough=0.91943, vout_err_mv=1.383, shift_mv=2.7928, drift_mv=-0.075, peak_v=0.56561, trough_v=0.28057
   ok   076 vowel ff_hot --at temp=0 --at imic=30u --samples 0:  tone_v=0.066171, out_mean=1.2019, out_before=1.202, reference=1.2, out_peak=1.7657, out_trough=0.92018, vout_err_mv=1.927, shift_mv=3.544, drift_mv=-0.075, peak_v=0.56571, trough_v=0.27982
   ok   077 opamp_open_loop ss_bcs :  idd=3.4e-05, vout_op=1.1998, gm1_us=49.285, gm2_us=479.54, idd_ua=34, mirror_margin_mv=351.1, mirror_vdss_mv=360.14, drain_p_mv=711.24, a0_db=106.25, a1k_db=56.361, gbw_hz=5.018e+05, phase_gbw=-130.61, pm_open_deg=49.393, add1k_db=-71.515, psrr_1k_db=127.88, swing_low=0.012156, swing_high=2.5889
   ok   078 cancel_source ss_bcs :  drop15=1.1324, drop30=1.5237, drop41=1.797, ctl_15_v=1.4676, ctl_30_v=1.0763, ctl_41_v=0.80295, imax_ctl09=3.7058e-05, imax_ctl09_ua=37.058, imax_any=5.789e-05, imax_any_ua=57.889, cgg_ctl_pf=10.587, rout30_1k=7.1285e+09, rout30_gohm=7.1285, gvdd30_1k=4.2809e-10, out_per_vdd_mv=0.085618, vn30_uvrms=19.38, rout15_1k=7.8423e+09, rout15_gohm=7.8423
   FAIL 079 core_loop_break ss_bcs : core_loop_break ss_bcs: ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/runs/crossings/079/spec/core_loop_break/ss_bcs/run.log Not a sign-off. Configured netlists; runs in build/runs/crossings/079/spec
   ok   080 ota_dc ss_bcs :  i_supply_na=11.678, gm_s=9.9541e-10, offset_v=1.1999, i_sink=-1.2175e-10, i_source=1.2129e-10, gm_ns=0.99541, offset_mv=-0.075, i_sink_pa=121.75, i_source_pa=121.29, i_plus=-1.2166e-10, i_minus=1.2122e-10, linear_plus_pct=24.444, linear_minus_pct=24.356, trip_hi=1.115, trip_lo=1.3039, i_pull=-8.5068e-09, i_push=1.0269e-08, i_dead_max=-7.009e-14, i_dead_min=-7.0759e-14, boost_trip_hi_mv=84.994, boost_trip_lo_mv=103.85, boost_pull_na=8.5068, boost_push_na=10.269, h_dc=0.4999, lowpass_hz=49.654..49.654, h_100=0.41871, h_200=0.18227, h_10k=9.5946e-05, divider=0.4999, lowpass_100_db=-7.5617 and 2 more
   ok   081 bias_dc ss_bcs :  m_iop=1.0721e-06, m_icas=1.0721e-06, m_itail=8.0153e-11, m_iboost=9.6173e-10, m_itail_channel=8.0151e-11, m_itail_meter=8.0153e-11, m_v_itail=0.41065, m_idd=-1.4839e-06, m_isense=7.9792e-12, m_ikick=5.7302e-17, m_iref=1.0905e-06, iref_ua=1.0905, iop_ua=1.0721, icas_ua=1.0721, itail_pa=80.153, iboost_na=0.96173, itail_diode_channel_pa=80.151, itail_meter_pa=80.153, v_itail=0.41065, idd_ua=1.4839, idd_with_sinks_ua=3.628, istart_na=0.0079793, istart_pct=0.00073172
   ok   082 function ss_bcs --at imic=15u --samples 0:  vout_err_mv=1.0699..2.2567, t_settle_ms=171.19, drift_mv=8.8874e-06, gain_db=19.007, imic_ua=15.002
   ok   083 function ss_bcs --at imic=30u --samples 0:  vout_err_mv=0.66898..2.617, t_settle_ms=175.97, drift_mv=1.4229e-05, gain_db=19.004, imic_ua=30.01
   ok   084 loop ss_bcs --at imic=15u --samples 0:  ugf_hz=1.6462e+05, loop_phase=-110.74, pm_deg=69.256, ugf_khz=164.62
   ok   085 loop ss_bcs --at imic=30u --samples 0:  ugf_hz=1.6547e+05, loop_phase=-109.98, pm_deg=70.015, ugf_khz=165.47
   ok   086 servo ss_bcs --at imic=15u --samples 0:  i_tail_pa=80.151, ugf_hz=11.137, loop_phase=-105.28, pm_deg=74.722, gain_1k=19.007, f_low_hz=9.076
   ok   087 servo ss_bcs --at imic=30u --samples 0:  i_tail_pa=80.151, ugf_hz=12.031, loop_phase=-106.48, pm_deg=73.524, gain_1k=19.004, f_low_hz=9.6826
   ok   088 psrr ss_bcs --at imic=15u --samples 0:  gain_1k=-55.664, gain_hf=-56.029, atten_1k_db=55.664, atten_hf_db=56.029
   ok   089 psrr ss_bcs --at imic=30u --samples 0:  gain_1k=-54.648, gain_hf=-56.079, atten_1k_db=54.648, atten_hf_db=56.079
   ok   090 dc ss_bcs --at imic=15u --samples 0:  vout_err_mv=1.0252, sense_err_mv=0.20947
   ok   091 dc ss_bcs --at imic=30u --samples 0:  vout_err_mv=0.62853, sense_err_mv=0.20948
   ok   092 bass ss_bcs --at imic=15u --samples 0:  tone_v=0.12669, out_mean=1.1973, out_before=1.1973, reference=1.2, out_peak=1.6155, out_trough=0.77886, vout_err_mv=2.697, shift_mv=-1.2502, drift_mv=0, swing_v=0.83663
   ok   093 bass ss_bcs --at imic=30u --samples 0:  tone_v=0.073765, out_mean=1.1982, out_before=1.1982, reference=1.2, out_peak=1.6158, out_trough=0.7802, vout_err_mv=1.847, shift_mv=-1.2185, drift_mv=0, swing_v=0.83562
   ok   094 vowel ss_bcs --at imic=15u --samples 0:  tone_v=0.11332, out_mean=1.2034, out_before=1.2035, reference=1.2, out_peak=1.7668, out_trough=0.92153, vout_err_mv=3.379, shift_mv=5.3185, drift_mv=-0.075, peak_v=0.56682, trough_v=0.27847
   ok   095 vowel ss_bcs --at imic=30u --samples 0:  tone_v=0.065977, out_mean=1.2041, out_before=1.2042, reference=1.2, out_peak=1.7671, out_trough=0.9225, vout_err_mv=4.138, shift_mv=4.7666, drift_mv=-0.075, peak_v=0.56714, trough_v=0.2775
   ok   096 opamp_open_loop ff_wcs :  idd=3.4001e-05, vout_op=1.1997, gm1_us=43.46, gm2_us=421.57, idd_ua=34.001, mirror_margin_mv=172.71, mirror_vdss_mv=386.41, drain_p_mv=559.12, a0_db=99.083, a1k_db=53.512, gbw_hz=3.8524e+05, phase_gbw=-123.46, pm_open_deg=56.54, add1k_db=-66.393, psrr_1k_db=119.91, swing_low=0.039778, swing_high=2.8605
   ok   097 cancel_source ff_wcs :  drop15=1.0263, drop30=1.4993, drop41=2.0802, ctl_15_v=1.9737, ctl_30_v=1.5007, ctl_41_v=0.91982, imax_ctl09=4.1052e-05, imax_ctl09_ua=41.052, imax_any=4.1722e-05, imax_any_ua=41.722, cgg_ctl_pf=10.847, rout30_1k=8.0875e+09, rout30_gohm=8.0875, gvdd30_1k=2.5808e-10, out_per_vdd_mv=0.051617, vn30_uvrms=19.516, rout15_1k=8.6983e+09, rout15_gohm=8.6983
   ok   098 core_loop_break ff_wcs :  preset=1.4992, out_err_mv=2.3411e-05, ugf_hz=1.3077e+05, loop_phase=-106.31, gain_10k_db=25.269, pm_deg=73.687, ugf_khz=130.77
   ok   099 ota_dc ff_wcs :  i_supply_na=12.157, gm_s=8.3308e-10, offset_v=1.1997, i_sink=-1.2539e-10, i_source=1.248e-10, gm_ns=0.83308, offset_mv=-0.257, i_sink_pa=125.39, i_source_pa=124.8, i_plus=-1.2516e-10, i_minus=1.2442e-10, linear_plus_pct=30.047, linear_minus_pct=29.87, trip_hi=1.0983, trip_lo=1.3294, i_pull=-8.9431e-09, i_push=1.1223e-08, i_dead_max=-9.2106e-14, i_dead_min=-5.8648e-13, boost_trip_hi_mv=101.71, boost_trip_lo_mv=129.41, boost_pull_na=8.9431, boost_push_na=11.223, h_dc=0.49977, lowpass_hz=32.646..32.646, h_100=0.26249, h_200=0.095214, h_10k=3.6951e-05, divider=0.49977, lowpass_100_db=-11.618 and 2 more
   ok   100 bias_dc ff_wcs :  m_iop=9.844e-07, m_icas=9.8443e-07, m_itail=7.7427e-11, m_iboost=9.2027e-10, m_itail_channel=7.7423e-11, m_itail_meter=7.6397e-11, m_v_itail=0.18461, m_idd=-1.3592e-06, m_isense=5.877e-09, m_ikick=2.5048e-13, m_iref=9.9242e-07, iref_ua=0.99242, iop_ua=0.9844, icas_ua=0.98443, itail_pa=77.427, iboost_na=0.92027, itail_diode_channel_pa=77.423, itail_meter_pa=76.397, v_itail=0.18461, idd_ua=1.3592, idd_with_sinks_ua=3.328, istart_na=5.8773, istart_pct=0.59222
   ok   101 function ff_wcs --at imic=15u --samples 0:  vout_err_mv=2.3973..4.5974, t_settle_ms=265.87, drift_mv=0.0001099, gain_db=20.846, imic_ua=15.021
   ok   102 function ff_wcs --at imic=30u --samples 0:  vout_err_mv=0.38483..8.975, t_settle_ms=348.31, drift_mv=0.00016122, gain_db=20.845, imic_ua=30.206
   ok   103 loop ff_wcs --at imic=15u --samples 0:  ugf_hz=1.3025e+05, loop_phase=-107.99, pm_deg=72.015, ugf_khz=130.25
   ok   104 loop ff_wcs --at imic=30u --samples 0:  ugf_hz=1.3082e+05, loop_phase=-106.97, pm_deg=73.025, ugf_khz=130.82
   ok   105 servo ff_wcs --at imic=15u --samples 0:  i_tail_pa=77.437, ugf_hz=7.3473, loop_phase=-105.32, pm_deg=74.677, gain_1k=20.846, f_low_hz=5.9753
   ok   106 servo ff_wcs --at imic=30u --samples 0:  i_tail_pa=77.437, ugf_hz=7.9718, loop_phase=-106.59, pm_deg=73.407, gain_1k=20.843, f_low_hz=6.402
   ok   107 psrr ff_wcs --at imic=15u --samples 0:  gain_1k=-58.211, gain_hf=-57.23, atten_1k_db=58.211, atten_hf_db=57.23
   ok   108 psrr ff_wcs --at imic=30u --samples 0:  gain_1k=-57.064, gain_hf=-57.267, atten_1k_db=57.064, atten_hf_db=57.267
   ok   109 dc ff_wcs --at imic=15u --samples 0:  vout_err_mv=2.2507, sense_err_mv=0.31625
   ok   110 dc ff_wcs --at imic=30u --samples 0:  vout_err_mv=1.4996, sense_err_mv=0.31627
   ok   111 bass ff_wcs --at imic=15u --samples 0:  tone_v=0.10558, out_mean=1.1968, out_before=1.1968, reference=1.2, out_peak=1.6202, out_trough=0.7734, vout_err_mv=3.181, shift_mv=-0.29135, drift_mv=-0.002, swing_v=0.84676
   ok   112 bass ff_wcs --at imic=30u --samples 0:  tone_v=0.061629, out_mean=1.1978, out_before=1.1978, reference=1.2, out_peak=1.6211, out_trough=0.77449, vout_err_mv=2.173, shift_mv=-0.66895, drift_mv=-0.002, swing_v=0.84659
   ok   113 vowel ff_wcs --at imic=15u --samples 0:  tone_v=0.094433, out_mean=1.1974, out_before=1.1975, reference=1.2, out_peak=1.7658, out_trough=0.91323, vout_err_mv=2.558, shift_mv=-0.30715, drift_mv=-0.075, peak_v=0.56582, trough_v=0.28677
   ok   114 vowel ff_wcs --at imic=30u --samples 0:  tone_v=0.055122, out_mean=1.1983, out_before=1.1984, reference=1.2, out_peak=1.7666, out_trough=0.91411, vout_err_mv=1.698, shift_mv=-0.19397, drift_mv=-0.076, peak_v=0.56659, trough_v=0.28589
   ok   115 opamp_open_loop sf :  idd=3.4e-05, vout_op=1.1998, gm1_us=47.561, gm2_us=454.86, idd_ua=34.001, mirror_margin_mv=295.72, mirror_vdss_mv=371.31, drain_p_mv=667.03, a0_db=105, a1k_db=55.138, gbw_hz=4.493e+05, phase_gbw=-126.99, pm_open_deg=53.009, add1k_db=-70.201, psrr_1k_db=125.34, swing_low=0.018538, swing_high=2.7588
   ok   116 cancel_source sf :  drop15=1.0613, drop30=1.4892, drop41=1.7885, ctl_15_v=1.7387, ctl_30_v=1.3108, ctl_41_v=1.0115, imax_ctl09=4.4478e-05, imax_ctl09_ua=44.478, imax_any=4.8192e-05, imax_any_ua=48.192, cgg_ctl_pf=10.88, rout30_1k=8.1199e+09, rout30_gohm=8.1199, gvdd30_1k=2.0614e-10, out_per_vdd_mv=0.041229, vn30_uvrms=19.262, rout15_1k=8.522e+09, rout15_gohm=8.522
   ok   117 core_loop_break sf :  preset=1.4891, out_err_mv=2.5753e-05, ugf_hz=1.4703e+05, loop_phase=-107.97, gain_10k_db=27.275, pm_deg=72.03, ugf_khz=147.03
   ok   118 ota_dc sf :  i_supply_na=11.612, gm_s=9.0411e-10, offset_v=1.2, i_sink=-1.204e-10, i_source=1.2002e-10, gm_ns=0.90411, offset_mv=0.038, i_sink_pa=120.4, i_source_pa=120.02, i_plus=-1.2025e-10, i_minus=1.1989e-10, linear_plus_pct=26.601, linear_minus_pct=26.522, trip_hi=1.108, trip_lo=1.3129, i_pull=-8.4879e-09, i_push=1.0537e-08, i_dead_max=4.0115e-14, i_dead_min=3.2391e-14, boost_trip_hi_mv=91.971, boost_trip_lo_mv=112.89, boost_pull_na=8.4879, boost_push_na=10.537, h_dc=0.49984, lowpass_hz=39.008..39.008, h_100=0.32462, h_200=0.127, h_10k=5.5441e-05, divider=0.49984, lowpass_100_db=-9.7725 and 2 more
   ok   119 bias_dc sf :  m_iop=1.0039e-06, m_icas=1.0039e-06, m_itail=7.5748e-11, m_iboost=9.0872e-10, m_itail_channel=7.5746e-11, m_itail_meter=7.5738e-11, m_v_itail=0.33632, m_idd=-1.386e-06, m_isense=1.6975e-10, m_ikick=3.9283e-15, m_iref=1.0174e-06, iref_ua=1.0174, iop_ua=1.0039, icas_ua=1.0039, itail_pa=75.748, iboost_na=0.90872, itail_diode_channel_pa=75.746, itail_meter_pa=75.737, v_itail=0.33632, idd_ua=1.386, idd_with_sinks_ua=3.3937, istart_na=0.16976, istart_pct=0.016686
   ok   120 function sf --at imic=15u --samples 0:  vout_err_mv=1.454..3.3195, t_settle_ms=221.7, drift_mv=0.00010927, gain_db=19.954, imic_ua=15.003
   ok   121 function sf --at imic=30u --samples 0:  vout_err_mv=0.94752..3.8169, t_settle_ms=228.09, drift_mv=1.0766e-05, gain_db=19.951, imic_ua=30.012
   ok   122 loop sf --at imic=15u --samples 0:  ugf_hz=1.4813e+05, loop_phase=-109.44, pm_deg=70.56, ugf_khz=148.13
   ok   123 loop sf --at imic=30u --samples 0:  ugf_hz=1.4885e+05, loop_phase=-108.58, pm_deg=71.424, ugf_khz=148.85
   ok   124 servo sf --at imic=15u --samples 0:  i_tail_pa=75.751, ugf_hz=8.8737, loop_phase=-105.49, pm_deg=74.515, gain_1k=19.955, f_low_hz=7.2137
   ok   125 servo sf --at imic=30u --samples 0:  i_tail_pa=75.751, ugf_hz=9.5937, loop_phase=-106.71, pm_deg=73.288, gain_1k=19.952, f_low_hz=7.6996
   ok   126 psrr sf --at imic=15u --samples 0:  gain_1k=-57.291, gain_hf=-56.912, atten_1k_db=57.291, atten_hf_db=56.912
   ok   127 psrr sf --at imic=30u --samples 0:  gain_1k=-56.354, gain_hf=-56.962, atten_1k_db=56.354, atten_hf_db=56.962
   ok   128 dc sf --at imic=15u --samples 0:  vout_err_mv=1.4538, sense_err_mv=0.22742
   ok   129 dc sf --at imic=30u --samples 0:  vout_err_mv=0.88693, sense_err_mv=0.22743
   ok   130 bass sf --at imic=15u --samples 0:  tone_v=0.11581, out_mean=1.1974, out_before=1.1974, reference=1.2, out_peak=1.6193, out_trough=0.77535, vout_err_mv=2.589, shift_mv=-1.1352, drift_mv=-0.002, swing_v=0.84398
   ok   131 bass sf --at imic=30u --samples 0:  tone_v=0.067542, out_mean=1.1982, out_before=1.1982, reference=1.2, out_peak=1.6199, out_trough=0.77631, vout_err_mv=1.832, shift_mv=-0.94503, drift_mv=-0.001, swing_v=0.84357
   ok   132 vowel sf --at imic=15u --samples 0:  tone_v=0.10358, out_mean=1.1992, out_before=1.1992, reference=1.2, out_peak=1.7662, out_trough=0.91578, vout_err_mv=0.84, shift_mv=0.61379, drift_mv=-0.075, peak_v=0.56622, trough_v=0.28423
   ok   133 vowel sf --at imic=30u --samples 0:  tone_v=0.060411, out_mean=1.1999, out_before=1.1999, reference=1.2, out_peak=1.7667, out_trough=0.91659, vout_err_mv=0.132, shift_mv=0.75496, drift_mv=-0.076, peak_v=0.56674, trough_v=0.28341
   ok   134 opamp_open_loop fs :  idd=3.4e-05, vout_op=1.1998, gm1_us=46.629, gm2_us=462.57, idd_ua=34, mirror_margin_mv=254.93, mirror_vdss_mv=364.67, drain_p_mv=619.59, a0_db=103.9, a1k_db=54.963, gbw_hz=4.4492e+05, phase_gbw=-126.18, pm_open_deg=53.819, add1k_db=-70.495, psrr_1k_db=125.46, swing_low=0.017241, swing_high=2.7355
   ok   135 cancel_source fs :  drop15=1.116, drop30=1.5482, drop41=1.85, ctl_15_v=1.684, ctl_30_v=1.2518, ctl_41_v=0.95002, imax_ctl09=4.2844e-05, imax_ctl09_ua=42.844, imax_any=5.0748e-05, imax_any_ua=50.748, cgg_ctl_pf=10.595, rout30_1k=8.0175e+09, rout30_gohm=8.0175, gvdd30_1k=2.1492e-10, out_per_vdd_mv=0.042984, vn30_uvrms=19.269, rout15_1k=8.3932e+09, rout15_gohm=8.3932
   ok   136 core_loop_break fs :  preset=1.5482, out_err_mv=-6.5328e-05, ugf_hz=1.4448e+05, loop_phase=-107.53, gain_10k_db=27.101, pm_deg=72.469, ugf_khz=144.48
   ok   137 ota_dc fs :  i_supply_na=11.632, gm_s=9.0837e-10, offset_v=1.2, i_sink=-1.2051e-10, i_source=1.2006e-10, gm_ns=0.90837, offset_mv=-0.042, i_sink_pa=120.51, i_source_pa=120.06, i_plus=-1.2029e-10, i_minus=1.1993e-10, linear_plus_pct=26.484, linear_minus_pct=26.405, trip_hi=1.1091, trip_lo=1.3134, i_pull=-8.5364e-09, i_push=1.0533e-08, i_dead_max=-6.2388e-15, i_dead_min=-2.2398e-14, boost_trip_hi_mv=90.886, boost_trip_lo_mv=113.41, boost_pull_na=8.5364, boost_push_na=10.533, h_dc=0.49983, lowpass_hz=37.48..37.48, h_100=0.30997, h_200=0.11916, h_10k=5.1119e-05, divider=0.49983, lowpass_100_db=-10.174 and 2 more
   ok   138 bias_dc fs :  m_iop=9.943e-07, m_icas=9.9432e-07, m_itail=7.4717e-11, m_iboost=8.9649e-10, m_itail_channel=7.4715e-11, m_itail_meter=7.4711e-11, m_v_itail=0.29172, m_idd=-1.3719e-06, m_isense=6.8982e-10, m_ikick=1.4732e-15, m_iref=1.0069e-06, iref_ua=1.0069, iop_ua=0.9943, icas_ua=0.99431, itail_pa=74.717, iboost_na=0.89649, itail_diode_channel_pa=74.715, itail_meter_pa=74.711, v_itail=0.29172, idd_ua=1.3719, idd_with_sinks_ua=3.3605, istart_na=0.68983, istart_pct=0.068512
   ok   139 function fs --at imic=15u --samples 0:  vout_err_mv=1.4719..3.2324, t_settle_ms=226.83, drift_mv=8.1657e-06, gain_db=19.954, imic_ua=15.003
   ok   140 function fs --at imic=30u --samples 0:  vout_err_mv=0.93629..3.8338, t_settle_ms=232.93, drift_mv=2.2033e-05, gain_db=19.951, imic_ua=30.011
   ok   141 loop fs --at imic=15u --samples 0:  ugf_hz=1.4478e+05, loop_phase=-109.08, pm_deg=70.921, ugf_khz=144.78
   ok   142 loop fs --at imic=30u --samples 0:  ugf_hz=1.4549e+05, loop_phase=-108.18, pm_deg=71.816, ugf_khz=145.49
   ok   143 servo fs --at imic=15u --samples 0:  i_tail_pa=74.721, ugf_hz=8.7467, loop_phase=-105.87, pm_deg=74.126, gain_1k=19.955, f_low_hz=7.0775
   ok   144 servo fs --at imic=30u --samples 0:  i_tail_pa=74.721, ugf_hz=9.4531, loop_phase=-107.12, pm_deg=72.876, gain_1k=19.952, f_low_hz=7.5558
   ok   145 psrr fs --at imic=15u --samples 0:  gain_1k=-57.297, gain_hf=-56.492, atten_1k_db=57.297, atten_hf_db=56.492
   ok   146 psrr fs --at imic=30u --samples 0:  gain_1k=-56.362, gain_hf=-56.542, atten_1k_db=56.362, atten_hf_db=56.542
   ok   147 dc fs --at imic=15u --samples 0:  vout_err_mv=1.4411, sense_err_mv=0.23612
   ok   148 dc fs --at imic=30u --samples 0:  vout_err_mv=0.94693, sense_err_mv=0.23613
   ok   149 bass fs --at imic=15u --samples 0:  tone_v=0.11603, out_mean=1.1975, out_before=1.1975, reference=1.2, out_peak=1.6197, out_trough=0.77523, vout_err_mv=2.468, shift_mv=-1.0268, drift_mv=-0.001, swing_v=0.84447
   ok   150 bass fs --at imic=30u --samples 0:  tone_v=0.067683, out_mean=1.1983, out_before=1.1983, reference=1.2, out_peak=1.6202, out_trough=0.77614, vout_err_mv=1.739, shift_mv=-0.79206, drift_mv=-0.002, swing_v=0.84411
   ok   151 vowel fs --at imic=15u --samples 0:  tone_v=0.10378, out_mean=1.1989, out_before=1.199, reference=1.2, out_peak=1.7663, out_trough=0.91537, vout_err_mv=1.054, shift_mv=0.38716, drift_mv=-0.075, peak_v=0.56625, trough_v=0.28463
   ok   152 vowel fs --at imic=30u --samples 0:  tone_v=0.060538, out_mean=1.1996, out_before=1.1997, reference=1.2, out_peak=1.7668, out_trough=0.91614, vout_err_mv=0.37, shift_mv=0.57697, drift_mv=-0.075, peak_v=0.56676, trough_v=0.28386

The core_loop_break bench again, with the node shunt::

   benches/blocks/crossings.sh | grep core_loop_break | tools/run_sims.sh crossings_core_loop 4
   ok   001 core_loop_break ss_cold --at vdd=3.0:  preset=1.6747, out_err_mv=-7.7923e-05, ugf_hz=1.4876e+05, loop_phase=-105.34, gain_10k_db=26.443, pm_deg=74.663, ugf_khz=148.75
   ok   002 core_loop_break ss_cold --at temp=70:  preset=1.6177, out_err_mv=6.1636e-06, ugf_hz=1.2591e+05, loop_phase=-106.41, gain_10k_db=24.939, pm_deg=73.594, ugf_khz=125.91
   ok   003 core_loop_break ff_hot --at vdd=2.6:  preset=1.3477, out_err_mv=-2.0611e-05, ugf_hz=1.3805e+05, loop_phase=-110.79, gain_10k_db=27.784, pm_deg=69.214, ugf_khz=138.05
   ok   004 core_loop_break ff_hot --at temp=0:  preset=1.4064, out_err_mv=-4.5677e-05, ugf_hz=1.6314e+05, loop_phase=-109.62, gain_10k_db=29.317, pm_deg=70.383, ugf_khz=163.13
   ok   005 core_loop_break ss_bcs :  preset=1.5237, out_err_mv=-8.7684e-05, ugf_hz=1.568e+05, loop_phase=-109.75, gain_10k_db=28.967, pm_deg=70.249, ugf_khz=156.8
   ok   006 core_loop_break ff_wcs :  preset=1.4992, out_err_mv=2.3411e-05, ugf_hz=1.3077e+05, loop_phase=-106.31, gain_10k_db=25.269, pm_deg=73.687, ugf_khz=130.77
   ok   007 core_loop_break sf :  preset=1.4891, out_err_mv=2.5753e-05, ugf_hz=1.4703e+05, loop_phase=-107.97, gain_10k_db=27.275, pm_deg=72.03, ugf_khz=147.03
   ok   008 core_loop_break fs :  preset=1.5482, out_err_mv=-6.5328e-05, ugf_hz=1.4448e+05, loop_phase=-107.53, gain_10k_db=27.101, pm_deg=72.469, ugf_khz=144.48

Output DC and THD against level
-------------------------------

The whole circuit plays a tone at 100 Hz and at 1 kHz at 30 µA, from 0.1 Vrms at the output to
past the 1 % THD point, at ss_cold and ff_hot (Design review, review of the first cut, cases 12
and 15). THD is read on the last ten periods after a second of tone, with the drift bound of the
THD script. The output DC stays within 4.7 mV of vref at ss_cold and 12.6 mV at ff_hot up to
0.9 Vrms. THD reaches 1 % between 0.8 and 0.9 Vrms at ss_cold (at about 0.86 Vrms at 100 Hz and
0.85 Vrms at 1 kHz, interpolated) and at ff_hot between 0.9 and 1.0 Vrms at 100 Hz (about 0.90)
and between 0.8 and 0.9 Vrms at 1 kHz (about 0.85). Below the 1 % point, THD at 100 Hz is at most
0.065 % at ss_cold and 0.19 % at ff_hot, where the servo's pair sees more of the tone through its
higher low-pass corner, and at 1 kHz at most 0.0064 %. Beyond it the boost acts on the clipped
peaks: at 1.1 Vrms at ff_hot the output DC moves 82 mV (100 Hz) and 116 mV (1 kHz).

``make levels`` (run here with three jobs and the default burst levels of 0.7 Vrms)::

   benches/blocks/levels.sh | tools/run_sims.sh levels 3
   ok   001 level ss_cold --at imic=30u --at freq=100 --at level=0.1:  tone_v=0.020856, out_mean=1.1992, vout_err_mv=0.846, thd_pct=0.0053828, vout_mvrms=99.959, drift_mv=-0.00016171
   ok   002 level ss_cold --at imic=30u --at freq=100 --at level=0.2:  tone_v=0.041712, out_mean=1.199, vout_err_mv=0.998, thd_pct=0.015743, vout_mvrms=199.74, drift_mv=6.5869e-06
   ok   003 level ss_cold --at imic=30u --at freq=100 --at level=0.3:  tone_v=0.062567, out_mean=1.1987, vout_err_mv=1.254, thd_pct=0.028657, vout_mvrms=299.25, drift_mv=3.5095e-05
   ok   004 level ss_cold --at imic=30u --at freq=100 --at level=0.4:  tone_v=0.083423, out_mean=1.1984, vout_err_mv=1.619, thd_pct=0.041283, vout_mvrms=398.46, drift_mv=-0.00026382
   ok   005 level ss_cold --at imic=30u --at freq=100 --at level=0.5:  tone_v=0.10428, out_mean=1.1979, vout_err_mv=2.108, thd_pct=0.051619, vout_mvrms=497.42, drift_mv=6.0694e-05
   ok   006 level ss_cold --at imic=30u --at freq=100 --at level=0.6:  tone_v=0.12513, out_mean=1.1973, vout_err_mv=2.673, thd_pct=0.058832, vout_mvrms=596.17, drift_mv=0.00012796
   ok   007 level ss_cold --at imic=30u --at freq=100 --at level=0.65:  tone_v=0.13556, out_mean=1.1971, vout_err_mv=2.92, thd_pct=0.061234, vout_mvrms=645.49, drift_mv=-2.5009e-05
   ok   008 level ss_cold --at imic=30u --at freq=100 --at level=0.7:  tone_v=0.14599, out_mean=1.1968, vout_err_mv=3.227, thd_pct=0.062992, vout_mvrms=694.78, drift_mv=0.00010273
   ok   009 level ss_cold --at imic=30u --at freq=100 --at level=0.75:  tone_v=0.15642, out_mean=1.1964, vout_err_mv=3.578, thd_pct=0.064197, vout_mvrms=744.04, drift_mv=-0.0010449
   ok   010 level ss_cold --at imic=30u --at freq=100 --at level=0.8:  tone_v=0.16685, out_mean=1.196, vout_err_mv=3.955, thd_pct=0.065012, vout_mvrms=793.28, drift_mv=-3.1588e-05
   ok   011 level ss_cold --at imic=30u --at freq=100 --at level=0.9:  tone_v=0.1877, out_mean=1.1954, vout_err_mv=4.646, thd_pct=1.6524, vout_mvrms=884.49, drift_mv=-0.018961
   ok   012 level ss_cold --at imic=30u --at freq=1k --at level=0.1:  tone_v=0.021246, out_mean=1.1992, vout_err_mv=0.803, thd_pct=9.7318e-05, vout_mvrms=99.992, drift_mv=-1.0846e-06
   ok   013 level ss_cold --at imic=30u --at freq=1k --at level=0.2:  tone_v=0.042493, out_mean=1.1992, vout_err_mv=0.803, thd_pct=0.00016918, vout_mvrms=199.98, drift_mv=-2.1873e-06
   ok   014 level ss_cold --at imic=30u --at freq=1k --at level=0.3:  tone_v=0.063739, out_mean=1.1992, vout_err_mv=0.813, thd_pct=0.00025016, vout_mvrms=299.98, drift_mv=-3.2869e-06
   ok   015 level ss_cold --at imic=30u --at freq=1k --at level=0.4:  tone_v=0.084985, out_mean=1.1992, vout_err_mv=0.817, thd_pct=0.00033275, vout_mvrms=399.97, drift_mv=-4.4101e-06
   ok   016 level ss_cold --at imic=30u --at freq=1k --at level=0.5:  tone_v=0.10623, out_mean=1.1992, vout_err_mv=0.817, thd_pct=0.00042587, vout_mvrms=499.96, drift_mv=-7.3431e-06
   ok   017 level ss_cold --at imic=30u --at freq=1k --at level=0.6:  tone_v=0.12748, out_mean=1.1992, vout_err_mv=0.806, thd_pct=0.00054324, vout_mvrms=599.95, drift_mv=-1.2867e-05
   ok   018 level ss_cold --at imic=30u --at freq=1k --at level=0.65:  tone_v=0.1381, out_mean=1.1992, vout_err_mv=0.798, thd_pct=0.00062718, vout_mvrms=649.95, drift_mv=-7.5806e-06
   ok   019 level ss_cold --at imic=30u --at freq=1k --at level=0.7:  tone_v=0.14872, out_mean=1.1992, vout_err_mv=0.794, thd_pct=0.00076333, vout_mvrms=699.94, drift_mv=-9.2571e-06
   ok   020 level ss_cold --at imic=30u --at freq=1k --at level=0.75:  tone_v=0.15935, out_mean=1.1992, vout_err_mv=0.791, thd_pct=0.0011477, vout_mvrms=749.94, drift_mv=-1.4615e-05
   ok   021 level ss_cold --at imic=30u --at freq=1k --at level=0.8:  tone_v=0.16997, out_mean=1.1992, vout_err_mv=0.788, thd_pct=0.0049179, vout_mvrms=799.93, drift_mv=-0.00021919
   ok   022 level ss_cold --at imic=30u --at freq=1k --at level=0.9:  tone_v=0.19122, out_mean=1.1993, vout_err_mv=0.738, thd_pct=2.02, vout_mvrms=892.54, drift_mv=0.064185
   ok   023 level ff_hot --at imic=30u --at freq=100 --at level=0.1:  tone_v=0.024192, out_mean=1.1984, vout_err_mv=1.586, thd_pct=0.030599, vout_mvrms=99.738, drift_mv=1.3373e-05
   ok   024 level ff_hot --at imic=30u --at freq=100 --at level=0.2:  tone_v=0.048384, out_mean=1.1979, vout_err_mv=2.118, thd_pct=0.08751, vout_mvrms=198.28, drift_mv=2.7807e-05
   ok   025 level ff_hot --at imic=30u --at freq=100 --at level=0.3:  tone_v=0.072576, out_mean=1.197, vout_err_mv=3.008, thd_pct=0.14061, vout_mvrms=295.39, drift_mv=7.006e-06
   ok   026 level ff_hot --at imic=30u --at freq=100 --at level=0.4:  tone_v=0.096768, out_mean=1.1958, vout_err_mv=4.203, thd_pct=0.17418, vout_mvrms=391.43, drift_mv=6.9941e-05
   ok   027 level ff_hot --at imic=30u --at freq=100 --at level=0.5:  tone_v=0.12096, out_mean=1.1943, vout_err_mv=5.663, thd_pct=0.18883, vout_mvrms=486.79, drift_mv=0.00015682
   ok   028 level ff_hot --at imic=30u --at freq=100 --at level=0.6:  tone_v=0.14515, out_mean=1.1926, vout_err_mv=7.406, thd_pct=0.19065, vout_mvrms=581.78, drift_mv=-5.3155e-05
   ok   029 level ff_hot --at imic=30u --at freq=100 --at level=0.65:  tone_v=0.15725, out_mean=1.1918, vout_err_mv=8.24, thd_pct=0.18865, vout_mvrms=629.18, drift_mv=-0.00017147
   ok   030 level ff_hot --at imic=30u --at freq=100 --at level=0.7:  tone_v=0.16934, out_mean=1.1908, vout_err_mv=9.176, thd_pct=0.18551, vout_mvrms=676.54, drift_mv=0.00031206
   ok   031 level ff_hot --at imic=30u --at freq=100 --at level=0.75:  tone_v=0.18144, out_mean=1.1898, vout_err_mv=10.179, thd_pct=0.18158, vout_mvrms=723.88, drift_mv=-0.016426
   ok   032 level ff_hot --at imic=30u --at freq=100 --at level=0.8:  tone_v=0.19354, out_mean=1.1888, vout_err_mv=11.206, thd_pct=0.17693, vout_mvrms=771.19, drift_mv=0.00032036
   ok   033 level ff_hot --at imic=30u --at freq=100 --at level=0.9:  tone_v=0.21773, out_mean=1.1874, vout_err_mv=12.613, thd_pct=0.84588, vout_mvrms=862.24, drift_mv=-0.020649
   ok   034 level ff_hot --at imic=30u --at freq=1k --at level=0.1:  tone_v=0.025622, out_mean=1.1986, vout_err_mv=1.369, thd_pct=9.7835e-05, vout_mvrms=99.992, drift_mv=-8.0724e-07
   ok   035 level ff_hot --at imic=30u --at freq=1k --at level=0.2:  tone_v=0.051245, out_mean=1.1986, vout_err_mv=1.367, thd_pct=8.757e-05, vout_mvrms=199.98, drift_mv=-1.693e-06
   ok   036 level ff_hot --at imic=30u --at freq=1k --at level=0.3:  tone_v=0.076867, out_mean=1.1986, vout_err_mv=1.372, thd_pct=9.4142e-05, vout_mvrms=299.98, drift_mv=-2.556e-06
   ok   037 level ff_hot --at imic=30u --at freq=1k --at level=0.4:  tone_v=0.10249, out_mean=1.1986, vout_err_mv=1.38, thd_pct=0.00011506, vout_mvrms=399.96, drift_mv=-4.6569e-06
   ok   038 level ff_hot --at imic=30u --at freq=1k --at level=0.5:  tone_v=0.12811, out_mean=1.1986, vout_err_mv=1.387, thd_pct=0.00014849, vout_mvrms=499.96, drift_mv=-3.9002e-06
   ok   039 level ff_hot --at imic=30u --at freq=1k --at level=0.6:  tone_v=0.15373, out_mean=1.1986, vout_err_mv=1.392, thd_pct=0.00020593, vout_mvrms=599.95, drift_mv=-5.2224e-06
   ok   040 level ff_hot --at imic=30u --at freq=1k --at level=0.65:  tone_v=0.16654, out_mean=1.1986, vout_err_mv=1.393, thd_pct=0.00028153, vout_mvrms=649.94, drift_mv=-6.0507e-06
   ok   041 level ff_hot --at imic=30u --at freq=1k --at level=0.7:  tone_v=0.17936, out_mean=1.1986, vout_err_mv=1.388, thd_pct=0.00046432, vout_mvrms=699.94, drift_mv=-9.9975e-06
   ok   042 level ff_hot --at imic=30u --at freq=1k --at level=0.75:  tone_v=0.19217, out_mean=1.1986, vout_err_mv=1.375, thd_pct=0.0011536, vout_mvrms=749.93, drift_mv=-3.5199e-05
   ok   043 level ff_hot --at imic=30u --at freq=1k --at level=0.8:  tone_v=0.20498, out_mean=1.1986, vout_err_mv=1.371, thd_pct=0.0063745, vout_mvrms=799.93, drift_mv=-0.00031284
   ok   044 level ff_hot --at imic=30u --at freq=1k --at level=0.9:  tone_v=0.2306, out_mean=1.1986, vout_err_mv=1.365, thd_pct=1.9993, vout_mvrms=891.76, drift_mv=0.038046
   ok   045 level ss_cold --at imic=30u --at freq=100 --at level=0.7 --at burst=1:  tone_v=0.14599, t_last=0.19784, out_end=1.1992, t_recover_ms=97.844, vout_err_mv=0.798
   ok   046 level ss_cold --at imic=30u --at freq=1k --at level=0.7 --at burst=1:  tone_v=0.14872, t_last=0.14114, out_end=1.1992, t_recover_ms=41.139, vout_err_mv=0.799
   ok   047 level ff_hot --at imic=30u --at freq=100 --at level=0.7 --at burst=1:  tone_v=0.16934, t_last=0.15843, out_end=1.1986, t_recover_ms=58.428, vout_err_mv=1.391
   ok   048 level ff_hot --at imic=30u --at freq=1k --at level=0.7 --at burst=1:  tone_v=0.17936, t_last=0.13933, out_end=1.1986, t_recover_ms=39.331, vout_err_mv=1.388

The top of the range at ff_hot, run after the sweep had stopped short of 1 % there::

   tools/run_sims.sh levels_top 1 < list
   (list) benches/blocks/corners.toml level ff_hot --at imic=30u --at freq=100 --at level=1.0
   (list) benches/blocks/corners.toml level ff_hot --at imic=30u --at freq=100 --at level=1.1
   (list) benches/blocks/corners.toml level ff_hot --at imic=30u --at freq=1k --at level=1.0
   (list) benches/blocks/corners.toml level ff_hot --at imic=30u --at freq=1k --at level=1.1
   ok   001 level ff_hot --at imic=30u --at freq=100 --at level=1.0:  tone_v=0.24192, out_mean=1.1909, vout_err_mv=9.066, thd_pct=4.6814, vout_mvrms=930.14, drift_mv=0.036115
   ok   002 level ff_hot --at imic=30u --at freq=100 --at level=1.1:  tone_v=0.26611, out_mean=1.2815, vout_err_mv=81.519, thd_pct=5.5076, vout_mvrms=1014, drift_mv=0.093288
   ok   003 level ff_hot --at imic=30u --at freq=1k --at level=1.0:  tone_v=0.25622, out_mean=1.2015, vout_err_mv=1.527, thd_pct=6.0671, vout_mvrms=958.54, drift_mv=-0.0043827
   ok   004 level ff_hot --at imic=30u --at freq=1k --at level=1.1:  tone_v=0.28185, out_mean=1.3158, vout_err_mv=115.78, thd_pct=6.236, vout_mvrms=1052.5, drift_mv=-0.0056678

Recovery from a burst 6 dB above the 1 % THD level
--------------------------------------------------

The tone plays at twice the amplitude of the 1 % THD level above for 100 ms and stops, and
t_recover_ms is the time from its end until out stays within 10 mV of vref. The output
recovers in 135 ms (ss_cold, 100 Hz), 102 ms (ff_hot, 100 Hz) and 47 ms (ff_hot, 1 kHz). The
burst at ss_cold and 1 kHz gave no figure: ngspice stopped 7 ms into the burst on a time step
of 6e-17 s with trouble at vref. The sweep's own bursts, at twice 0.7 Vrms, recover in 39 to
98 ms and are quoted above.

The bursts, with the 1 % THD levels read from the sweep::

   tools/run_sims.sh bursts 2 < list
   (list) benches/blocks/corners.toml level ss_cold --at imic=30u --at freq=100 --at level=0.86 --at burst=1
   (list) benches/blocks/corners.toml level ss_cold --at imic=30u --at freq=1k --at level=0.85 --at burst=1
   (list) benches/blocks/corners.toml level ff_hot --at imic=30u --at freq=100 --at level=0.9 --at burst=1
   ok   001 level ss_cold --at imic=30u --at freq=100 --at level=0.86 --at burst=1:  tone_v=0.17936, t_last=0.23459, out_end=1.1992, t_recover_ms=134.59, vout_err_mv=0.799
   FAIL 002 level ss_cold --at imic=30u --at freq=1k --at level=0.85 --at burst=1: level ss_cold burst=1.0 freq=1k imic=30u level=0.85: ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.00706455, timestep = 6.25e-17: trouble with node "vref", tran simulation(s) aborted and 1 more; see build/runs/bursts/002/spec/level/ss_cold_burst_1.0_freq_1k_imic_30u_level_0.85/run.log Not a sign-off. Schematic of koksa_ota, koksa_bias; runs in build/runs/bursts/002/spec
   ok   003 level ff_hot --at imic=30u --at freq=100 --at level=0.9 --at burst=1:  tone_v=0.21773, t_last=0.20154, out_end=1.1986, t_recover_ms=101.54, vout_err_mv=1.391
   tools/run_sims.sh bursts_ff_1k 1 < list
   (list) benches/blocks/corners.toml level ff_hot --at imic=30u --at freq=1k --at level=0.85 --at burst=1
   ok   001 level ff_hot --at imic=30u --at freq=1k --at level=0.85 --at burst=1:  tone_v=0.21779, t_last=0.14747, out_end=1.1986, t_recover_ms=47.472, vout_err_mv=1.392

The bench now caps the burst's time step at 1/200 of the tone's period (Design review, case 37),
which leaves the 100 Hz bursts at their 50 µs and takes the 1 kHz bursts from 50 µs to 5 µs.
Before the cap, the 1 kHz burst at twice 0.85 Vrms stopped on a 6e-17 s step with trouble at
vref at every corner tried on the extracted core, 10.8 ms into the burst at ff_hot, 67.6 ms at
ss_cold and 72.1 ms at tt. With the cap it runs to the end and recovers in 50.6 ms at tt,
50.3 ms at ss_cold and 46.1 ms at ff_hot. Each run takes 21 to 29 minutes. Extracted core,
commit c4a90b6::

   signoff sim benches/blocks/corners.toml level --corner tt --at imic=30u --at freq=1k --at level=0.85 --at burst=1 --out build/runs/burst_tt_1k_step
   level tt burst=1.0 freq=1k imic=30u level=0.85: gate1_v=2.4397e-11, gate2_v=2.4397e-11, gate3_v=2.4397e-11, gate4_v=2.4397e-11, gate5_v=2.4397e-11, gate6_v=2.4397e-11, gate7_v=2.4397e-11, tone_v=0.19768, t_last=0.15062, out_end=1.1991, t_recover_ms=50.624, vout_err_mv=0.909
   signoff sim benches/blocks/corners.toml level --corner ss_cold --at imic=30u --at freq=1k --at level=0.85 --at burst=1 --out build/runs/burst_ss_cold_1k_step
   level ss_cold burst=1.0 freq=1k imic=30u level=0.85: gate1_v=4.3727e-12, gate2_v=4.3727e-12, gate3_v=4.3727e-12, gate4_v=4.3728e-12, gate5_v=4.3728e-12, gate6_v=4.3728e-12, gate7_v=4.3726e-12, tone_v=0.1806, t_last=0.15026, out_end=1.1992, t_recover_ms=50.259, vout_err_mv=0.764
   signoff sim benches/blocks/corners.toml level --corner ff_hot --at imic=30u --at freq=1k --at level=0.85 --at burst=1 --out build/runs/burst_ff_hot_1k_step
   level ff_hot burst=1.0 freq=1k imic=30u level=0.85: gate1_v=1.408e-09, gate2_v=1.408e-09, gate3_v=1.408e-09, gate4_v=1.408e-09, gate5_v=1.408e-09, gate6_v=1.408e-09, gate7_v=1.408e-09, tone_v=0.2178, t_last=0.14613, out_end=1.1987, t_recover_ms=46.13, vout_err_mv=1.282

Mismatch beyond the DC row
--------------------------

30 fixed-seed mismatch samples (signoff's default seed) of the output DC at every corner and
both biases, and of supply rejection, phase margin, bass_dc and vowel_dc at ss_cold and ff_hot
with 30 µA (Design review, review of the first cut, case 15). The worst samples are 8.2 mV of
output DC (limit 100 mV), 55.9 dB of supply rejection (at least 50 dB), 69.7° of phase margin
(at least 50°), 10.9 mV under bass and 10.5 mV under the lopsided signal (at most 50 mV). The 29 vowel samples at ss_cold that ran read at most 7.8 mV. None
lies within 3 dB or 20 % of its limit, so no row of the sign-off configuration takes samples
beyond dc_error. Sample 22 of the lopsided signal at ss_cold gave no figure, because its
operating point failed (Newton, gmin and source stepping, then the transient fallback on a too
small time step at vref). It stood in signoff/pending until the 30 samples were run again
with the two passes (below).

``make mc JOBS=4``, which then stopped at the first bench that failed (it now runs every bench
and fails at the end), and the rest of it at ff_hot by hand with the same commands. The row lines of each run::

     signoff sim signoff/koksa.toml dc --corner $corner --samples 30 --at imic=15u,30u -j 4 --out build/runs/mc/dc_$corner || exit 1; \
   row dc_error, met on the schematic: 7.64012 mV (at most 100) at tt imic=15u sample 20; 60 values from 0.022702 to 7.6401
   row dc_error, met on the schematic: 8.21276 mV (at most 100) at ss_cold imic=15u sample 20; 60 values from 0.017684 to 8.2128
   row dc_error, met on the schematic: 8.03659 mV (at most 100) at ff_hot imic=15u sample 20; 60 values from 0.079315 to 8.0366
   row psrr, met on the schematic: 56.45 dB (at least 50) at ss_cold imic=30u
   row psrr_hf, met on the schematic: 56.1851 dB (at least 40) at ss_cold imic=30u
   row psrr_mismatch, met on the schematic: 56.2551 dB (at least 50) at ss_cold imic=30u sample 6; 30 values from 56.255 to 56.574
   row phase_margin, met on the schematic: 72.9274 deg (at least 50) at ss_cold imic=30u
   row phase_margin_mismatch, met on the schematic: 72.4933 deg (at least 50) at ss_cold imic=30u sample 11; 30 values from 72.493 to 73.377
   row bass_dc, met on the schematic: 1.254 mV (at most 50) at ss_cold imic=30u
   row bass_dc_mismatch, met on the schematic: 8.268 mV (at most 50) at ss_cold imic=30u sample 20; 30 values from 0.032 to 8.268
   vowel ss_cold imic=30u mismatch: 1 of 30 runs failed: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/runs/mc/vowel_ss_cold/spec/vowel/ss_cold_imic_30u_sample_22/run.log
   row vowel_dc, met on the schematic: 0.952 mV (at most 50) at ss_cold imic=30u
   row vowel_dc_mismatch, not measured: 1 of 30 runs gave no value: at ss_cold imic=30u sample 22, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/runs/mc/vowel_ss_cold/spec/vowel/ss_cold_imic_30u_sample_22/run.log
   for bench in psrr loop bass vowel; do signoff sim benches/blocks/corners.toml $bench --corner ff_hot --samples 30 --at imic=30u -j 4 --out build/runs/mc/${bench}_ff_hot; done
   row psrr, met on the schematic: 55.8854 dB (at least 50) at ff_hot imic=30u
   row psrr_hf, met on the schematic: 57.258 dB (at least 40) at ff_hot imic=30u
   row psrr_mismatch, met on the schematic: 55.8619 dB (at least 50) at ff_hot imic=30u sample 4; 30 values from 55.862 to 55.915
   row phase_margin, met on the schematic: 70.1146 deg (at least 50) at ff_hot imic=30u
   row phase_margin_mismatch, met on the schematic: 69.7384 deg (at least 50) at ff_hot imic=30u sample 11; 30 values from 69.738 to 70.508
   row bass_dc, met on the schematic: 3.01 mV (at most 50) at ff_hot imic=30u
   row bass_dc_mismatch, met on the schematic: 10.858 mV (at most 50) at ff_hot imic=30u sample 20; 30 values from 0.382 to 10.858
   row vowel_dc, met on the schematic: 3.28 mV (at most 50) at ff_hot imic=30u
   row vowel_dc_mismatch, met on the schematic: 10.474 mV (at most 50) at ff_hot imic=30u sample 12; 30 values from 0.006 to 10.474

The lopsided signal's 30 samples at ss_cold were run again with the two passes and the 0.6 s
vowel bench (commit edb8e54, extracted core). Every sample ran, sample 22 read 1.921 mV, and the
worst was 8.044 mV (sample 15)::

   signoff sim benches/blocks/corners.toml vowel --corner ss_cold --samples 30 --at imic=30u -j 6
   row vowel_dc, met on the schematic: 0.971 mV (at most 50) at ss_cold imic=30u
   row vowel_dc_mismatch, met on the schematic: 8.044 mV (at most 50) at ss_cold imic=30u sample 15; 30 values from 0.037 to 8.044

Without a microphone
--------------------

With only the 5 pF pad on the sense node, the servo turns the cancellation source off (ctl
0.24 to 0.38 V below vdd), the output settles within 2.8 mV of vref, and the fast loop keeps
56.3° of phase margin at ff_hot (59.4° at tt, 62.0° at ss_cold) with its crossover at 356 to
469 kHz. From a supply ramp at 0 V the output ends within 0.5 mV of vref. The run simulates
the extracted core.

``make no-mic`` (its three runs were made one corner at a time with these commands)::

   signoff sim benches/blocks/corners.toml no_mic --corner ff_hot --out build/nomic_ff
   no_mic ff_hot: sense_err_mv=-0.39782, out_err_mv=-2.7607, ctl_below_vdd=0.24013, ugf_hz=4.6859e+05, loop_phase=-123.72, pm_deg=56.282, ugf_khz=468.59, out_end=1.1995, start_err_mv=-0.502
   signoff sim benches/blocks/corners.toml no_mic --corner tt --out build/nomic_tt
   no_mic tt: sense_err_mv=-0.23098, out_err_mv=-2.2073, ctl_below_vdd=0.37714, ugf_hz=4.089e+05, loop_phase=-120.63, pm_deg=59.369, ugf_khz=408.9, out_end=1.1998, start_err_mv=-0.232
   signoff sim benches/blocks/corners.toml no_mic --corner ss_cold --out build/nomic_ss
   no_mic ss_cold: sense_err_mv=-0.17979, out_err_mv=-0.18254, ctl_below_vdd=0.23915, ugf_hz=3.5604e+05, loop_phase=-117.95, pm_deg=62.045, ugf_khz=356.04, out_end=1.1998, start_err_mv=-0.18

The model and the C_int fault
-----------------------------

tests/faults/cint_tenth.patch leaves C_int at a tenth of its value. In a copy of the project
with the patch applied, the model bench at tt reads f_L of 25.7 Hz (15 µA) and 27.3 Hz
(30 µA), against 7.13 Hz and 7.61 Hz without it. The servo rings at its input filter's poles,
so its noise rises from 21 to 23 µVrms to 63 to 70 µVrms and the dynamic range falls to 82.0 dB.
The stair then reaches 1 % THD at 883 to 884 mVrms, just above the hardest clip curve through
its rails, and the bench takes the curve's highest order. The low_corner row stays met with
the patch (21.4 to 34.9 Hz over the corners), and the servo_margin row catches it (Design
notes, C_int at a tenth does not move the low corner past 80 Hz).

Without the patch, at tt::

   signoff sim signoff/koksa.toml model --corner tt --at imic=15u,30u -j 2 --out build/m_tt
   model tt imic=15u: err_db=0.0063536, dr_db=92.234, out_transistors_mv=424.04, out_model_mv=423.73, rf_kohm=199.04, f_low_hz=7.1338, f_high_khz=21.571, swing_pos_mv=1543.9, swing_neg_mv=1198.7, clip_order=40.418, noise_white_nvrthz=170.87, noise_corner_hz=1362.5, level_1pct_mvrms=871.65, level_1pct_transistors_mvrms=868.74, vn_model_uvrms=21.313, vn_transistors_uvrms=21.209
   model tt imic=30u: err_db=0.003784, dr_db=91.457, out_transistors_mv=424.21, out_model_mv=424.03, rf_kohm=199.04, f_low_hz=7.6147, f_high_khz=21.197, swing_pos_mv=1542.3, swing_neg_mv=1198.6, clip_order=39.652, noise_white_nvrthz=178.24, noise_corner_hz=1703.1, level_1pct_mvrms=871.2, level_1pct_transistors_mvrms=868.35, vn_model_uvrms=23.295, vn_transistors_uvrms=23.183

With the patch, in a copy of the project::

   patch -p1 < tests/faults/cint_tenth.patch
   signoff sim signoff/koksa.toml model --corner tt --at imic=15u,30u -j 2
   model tt imic=15u: err_db=0.0057968, dr_db=82.966, out_transistors_mv=424.01, out_model_mv=423.73, rf_kohm=199.11, f_low_hz=25.692, f_high_khz=21.571, swing_pos_mv=1542.9, swing_neg_mv=1198.6, clip_order=400, noise_white_nvrthz=228.6, noise_corner_hz=14614, level_1pct_mvrms=886.11, level_1pct_transistors_mvrms=882.97, vn_model_uvrms=62.982, vn_transistors_uvrms=62.665
   model tt imic=30u: err_db=0.0034822, dr_db=82.028, out_transistors_mv=424.2, out_model_mv=424.03, rf_kohm=199.12, f_low_hz=27.272, f_high_khz=21.197, swing_pos_mv=1541.9, swing_neg_mv=1198.6, clip_order=400, noise_white_nvrthz=227.13, noise_corner_hz=18913, level_1pct_mvrms=886.09, level_1pct_transistors_mvrms=884.02, vn_model_uvrms=70.156, vn_transistors_uvrms=69.799
   row dynamic_range, missed on the schematic: 82.0281 dB (at least 83) at tt imic=30u; 2 values from 82.028 to 82.966, 2 outside
   row model_match, met on the schematic: 0.00579683 dB (at most 0.5) at tt imic=15u; 2 values from 0.0034822 to 0.0057968

The servo bench in the same copy, at every corner (row lines)::

   signoff sim signoff/koksa.toml servo --corner tt --at imic=15u,30u
   row low_corner, met on the schematic: 27.29881 Hz (at most 80) at tt imic=30u; 2 values from 25.718 to 27.299
   row servo_margin, missed on the schematic: 27.3446 deg (at least 50) at tt imic=30u; 2 values from 27.345 to 30.187, 2 outside
   signoff sim signoff/koksa.toml servo --corner ff_hot --at imic=15u,30u
   row low_corner, met on the schematic: 34.89095 Hz (at most 80) at ff_hot imic=30u; 2 values from 32.551 to 34.891
   row servo_margin, missed on the schematic: 32.1743 deg (at least 50) at ff_hot imic=30u; 2 values from 32.174 to 35.439, 2 outside
   signoff sim signoff/koksa.toml servo --corner ss_cold --at imic=15u,30u --out build/ss
   row low_corner, met on the schematic: 22.56479 Hz (at most 80) at ss_cold imic=30u; 2 values from 21.382 to 22.565
   row servo_margin, missed on the schematic: 24.6754 deg (at least 50) at ss_cold imic=30u; 2 values from 24.675 to 27.247, 2 outside

Auxiliary input
---------------

Wrong tap
~~~~~~~~~

``make wrong-tap-check`` plants tests/faults/aux_wrong_tap.patch in a copy of the project, which
drives each DC level into the driver of the next tap, and runs the linearised aux benches at
tt, code 7, on the schematic. Every run voids on the switch-gate guard and prints no figure
(Design review, case 24). It runs in ``make check``; this output is from the CI run of commit
cca956f::

   wrong-tap-check: aux_noise voided: void: 2 switch gates are not as tap 1 needs
   wrong-tap-check: aux_dc voided: void: 2 switch gates are not as tap 1 needs
   wrong-tap-check: aux_dc voided: void: 2 switch gates are not as tap 1 needs
   wrong-tap-check: aux_loop voided: void: 2 switch gates are not as tap 1 needs
   wrong-tap-check: PASS, every linearised aux bench voided its run

Level shifters at the slow crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

aux_gain steps the code 1 to 7 through koksa_ctrl in Icarus, with each dac bridge at the
corner's dvdd into a driver cell on the bench's dvdd node. At ss, 0 °C, vdd 3.0 V and dvdd
1.08 V every level shifter moves its switch gate through vdd/2 within shift_ns of its driver's
input, against a clock of clock_ns (Design review, case 25). shift_ns is bounded by the
transient's time points at the edges, so it reads the same 10 ns at every corner run. Extracted
core, commit cca956f (the figures of each code and the row line)::

   signoff sim signoff/koksa.toml aux_gain --corner ss_cold --at vdd=3.0
   aux_gain ss_cold imic=30u vdd=3.0: gain_db_code1=-0.013512, gain_db_code2=2.9908, gain_db_code3=5.9912, gain_db_code4=8.9926, gain_db_code5=11.998, gain_db_code6=15, gain_db_code7=18.006, gain_err_db=0.013512, shift_ns=10, clock_ns=30520
   row aux_gain, met on the schematic: 0.013512 dB (at most 0.5) at ss_cold imic=30u vdd=3.0

aux_ramp's CPU time
~~~~~~~~~~~~~~~~~~~

One aux_ramp run at ss_cold with the tone, on the extracted core, measured with GNU time while
the CI run of the same commit (cca956f) shared the machine (Design review, case 23)::

   signoff sim signoff/koksa.toml aux_ramp --corner ss_cold --at tone_on=1 --at imic=30u -j 1
   aux_ramp ss_cold imic=30u tone_on=1.0: vout_rms=1.2425, vout_mean=1.198, vout_mvrms=329.56, period_mean=1.1948..1.1989, step_mv=0.873, offset_mv=4.091, t_back_ms=15, gate_before=6.9445e-12..6.9446e-12, gate_top=1.0356e-11..2.6, gate_after=6.9447e-12..6.9448e-12
   row aux_ramp, met on the schematic: 0.873 mV (at most 5) at ss_cold imic=30u tone_on=1.0
   cpu 160.52 s user, 164.69 s wall

The same run on the schematic of commit 535bec9 took 61.9 s of CPU.

Offset on aux without a microphone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With aux 20 mV above vref and only the pad on the mic node, the control logic ramps the code
from 0 to 7 at 3 ms and holds it. The output's mean over each 1 ms period moves by up to
60.6 mV from one period to the next and by 152.6 mV in all, which is the gain of 18 dB times the
offset, and it is back within 10 mV of its start 115 ms after the ramp began, as the servo
takes the step back at its low corner (Design review, case 26). Schematic, tt, commit 5f5dae8::

   signoff sim benches/blocks/corners.toml aux_offset --corner tt --schematic --at imic=30u --at with_mic=0 --at aux_offset=20m --at tone_on=0 --at back_mv=10 --at t_down=10 --at t_stop=1.2
   aux_offset tt aux_offset=20m back_mv=10.0 imic=30u t_down=10.0 t_stop=1.2 tone_on=0.0 with_mic=0.0: vout_rms=1.1998, vout_mean=1.1998, vout_mvrms=0, period_mean=1.0472..1.1998, step_mv=60.569, offset_mv=152.64, t_back_ms=115, gate_before=3.3051e-10..3.3051e-10, gate_top=3.3051e-10..2.8, gate_after=3.3051e-10..2.8

Without a microphone for 1.5 s
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The no-microphone bench now runs 1.5 s from the supply ramp and prints the servo's low corner
from a current into the sense node. With R_sink at sense the fast loop keeps 60.7° and the
servo runs at 4.3 Hz, and the output ends 0.18 mV from vref. Schematic, tt, commit 535bec9
(the other corners were not run again)::

   signoff sim benches/blocks/corners.toml no_mic --corner tt --schematic
   no_mic tt: sense_err_mv=-0.23101, out_err_mv=-0.1716, ctl_below_vdd=0.61943, gate1_v=3.0646e-10, gate2_v=3.0646e-10, gate3_v=3.0646e-10, gate4_v=3.0646e-10, gate5_v=3.0646e-10, gate6_v=3.0646e-10, gate7_v=3.0646e-10, ugf_hz=4.1053e+05, loop_phase=-119.31, pm_deg=60.69, ugf_khz=410.53, gain_1k=105.97, corner_at=4.2712, f_low_hz=4.2712, out_end=1.1998, start_err_mv=-0.179

With the two passes the bench's start-up failed at tt, because the transient's operating point
has vdd at 0 V, and Newton alone found no point with vref still at 1.2 V. The reference now
ramps with the supply, and the start-up runs at the bench's own tolerances, not at the looser
ones of its operating point (Design notes, Operating point and run time). Extracted core, tt
only, commit 65242c1, 39 s of CPU for the bench's pass::

   signoff sim benches/blocks/corners.toml no_mic --corner tt
   no_mic tt: sense_err_mv=-0.24276, out_err_mv=-2.0074, ctl_below_vdd=0.61994, gate1_v=2.4397e-11, gate2_v=2.4397e-11, gate3_v=2.4397e-11, gate4_v=2.4397e-11, gate5_v=2.4397e-11, gate6_v=2.4397e-11, gate7_v=2.4397e-11, ugf_hz=4.0746e+05, loop_phase=-119.94, pm_deg=60.063, ugf_khz=407.46, gain_1k=105.97, corner_at=4.2745, f_low_hz=4.2745, out_end=1.198, start_err_mv=-1.976

The output ends 1.98 mV below vref after 1.5 s, within 0.03 mV of the operating point's
2.01 mV, on the extracted core where the schematic run above read 0.17 mV. ss_cold and ff_hot
were not run again.

Burst on aux at code 7
~~~~~~~~~~~~~~~~~~~~~~

The aux_burst bench holds code 7, plays 0.4 Vrms at 1 kHz on aux through its 1 kΩ source for
20 ms from the operating point, about 10 dB over the output's clip, with the linear microphone
at 30 µA and silent, and prints t_recover_ms, the time from the burst's end until out stays
within 10 mV of vref. Its step is capped at 5 µs, as in the level bench. The output recovers in
25.7 ms at tt, 28.3 ms at ss_cold and 13.3 ms at ff_hot (Design review, case 37). Extracted
core, commit d90625d::

   signoff sim benches/blocks/corners.toml aux_burst --corner tt --at imic=30u --at code=7 --at level=0.4 --at freq=1k --out build/runs/aux_burst_tt
   aux_burst tt code=7.0 freq=1k imic=30u level=0.4: gate1_v=2.8, gate2_v=2.4397e-11, gate3_v=2.4397e-11, gate4_v=2.4397e-11, gate5_v=2.4397e-11, gate6_v=2.4397e-11, gate7_v=2.4397e-11, out_end=0.00092117, t_last=0.045743, t_recover_ms=25.743
   signoff sim benches/blocks/corners.toml aux_burst --corner ss_cold --at imic=30u --at code=7 --at level=0.4 --at freq=1k --out build/runs/aux_burst_ss_cold
   aux_burst ss_cold code=7.0 freq=1k imic=30u level=0.4: gate1_v=2.6, gate2_v=4.3726e-12, gate3_v=4.3726e-12, gate4_v=4.3728e-12, gate5_v=4.3728e-12, gate6_v=4.3728e-12, gate7_v=4.3728e-12, out_end=0.00083493, t_last=0.048258, t_recover_ms=28.258
   signoff sim benches/blocks/corners.toml aux_burst --corner ff_hot --at imic=30u --at code=7 --at level=0.4 --at freq=1k --out build/runs/aux_burst_ff_hot
   aux_burst ff_hot code=7.0 freq=1k imic=30u level=0.4: gate1_v=3, gate2_v=1.408e-09, gate3_v=1.408e-09, gate4_v=1.408e-09, gate5_v=1.408e-09, gate6_v=1.408e-09, gate7_v=1.408e-09, out_end=0.0012759, t_last=0.033318, t_recover_ms=13.318

A first draft of the bench with a 50 µs step also ran to the end at every corner, but read
17.3 ms at tt, 22.8 ms at ss_cold and 8.0 ms at ff_hot. The same ff_hot run with the step capped
at 2.5 µs reads 13.2 ms, within 0.1 ms of the 5 µs run, so the recovery times need the cap as
well.

Operating point and run time
----------------------------

Operating point against a settled start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

benches/blocks/op_check.spice finds the whole circuit's operating point with the JFET microphone
at 15 µA through benches/two_pass.py, then starts the same circuit from a supply ramp at 0 V
for 0.8 s and compares its last 20 ms with the operating point (Design notes, Operating point and
run time). Extracted core, commit edb8e54::

   signoff sim benches/blocks/corners.toml op_check --corner CORNER
   op_check tt: op_out_v=1.1986, op_ctl_v=1.6665, out_end=1.1986, mic_end=1.1998, ctl_end=1.6665, iop_end=9.9911e-07, icas_end=9.9912e-07, itail_end=-7.5243e-11, iboost_end=-9.0282e-10, imic_end=1.5e-05, out_before=1.1986, out_diff_uv=-0.14052, mic_diff_uv=0.0037646, ctl_diff_uv=-1.9076, iop_diff_pct=5.1999e-06, icas_diff_pct=2.9076e-06, itail_diff_pct=9.6065e-06, iboost_diff_pa=-8.875e-05, imic_diff_pct=0.00046162, out_drift_uv=1
   op_check ss_cold: op_out_v=1.1988, op_ctl_v=1.3537, out_end=1.1985, mic_end=1.1998, ctl_end=1.3536, iop_end=8.2729e-07, icas_end=8.273e-07, itail_end=-6.1726e-11, iboost_end=-7.4068e-10, imic_end=1.5e-05, out_before=1.1985, out_diff_uv=-270.81, mic_diff_uv=-0.21279, ctl_diff_uv=-43.943, iop_diff_pct=9.9051e-07, icas_diff_pct=4.5694e-06, itail_diff_pct=2.2847e-05, iboost_diff_pa=-0.00022093, imic_diff_pct=0.00083183, out_drift_uv=2
   op_check ff_hot: op_out_v=1.1982, op_ctl_v=1.9902, out_end=1.198, mic_end=1.1996, ctl_end=1.9902, iop_end=1.2657e-06, icas_end=1.2657e-06, itail_end=-9.8848e-11, iboost_end=-1.1776e-09, imic_end=1.5003e-05, out_before=1.198, out_diff_uv=-218.35, mic_diff_uv=-0.13128, ctl_diff_uv=-34.56, iop_diff_pct=-3.8179e-06, icas_diff_pct=-2.3406e-05, itail_diff_pct=2.7401e-05, iboost_diff_pa=0.00017369, imic_diff_pct=0.00023205, out_drift_uv=0

At ss_cold a 2 s start-up (``--at t_stop=2``, commit edb8e54) read out 264.81 µV and ctl
38.94 µV below the operating point, 6 µV and 5 µV closer than at 0.8 s. Newton restarted at
``reltol=1e-5`` and 1e-6 from the same operating point, found by the first cut of the two
passes (commit ff88a01) at ss_cold and ff_hot, held it to the six digits that ngspice's
wrnodev printed.

Runs before the two passes
~~~~~~~~~~~~~~~~~~~~~~~~~~

The runs that the transient fallback made longest, timed at commit 1ae85f7, the last before the
two passes, each as one ``signoff sim signoff/koksa.toml BENCH --corner CORNER --at ...`` under
GNU time while other simulations shared the machine. CPU time is user plus system time of
signoff and its ngspice run. The table lists every run that was timed, not the whole sign-off.

.. list-table::
   :header-rows: 1

   * - run
     - CPU s
     - transient operating points
   * - aux_loop, ss_cold, 30 µA, without the microphone
     - 889.1
     - 5
   * - aux_noise, ss_cold, code 7, 30 µA, without the microphone
     - 699.3
     - 4
   * - servo, ff_hot, 15 µA
     - 365.2
     - 4
   * - treble, tt, 15 µA
     - 356.9
     - 0
   * - thd, ff_hot, 15 µA
     - 340.2
     - 3
   * - loop, ff_hot, 15 µA
     - 231.4
     - 3
   * - aux_loop, ff_hot, 30 µA, without the microphone
     - 30.7
     - 0
   * - aux_loop, tt, 30 µA, without the microphone
     - 28.8
     - 0
   * - aux_dc, ss_cold, +20 mV, 15 µA, without the microphone
     - 24.7
     - 0
   * - servo, tt, 15 µA
     - 23.8
     - 0
   * - aux_noise, tt, code 7, 30 µA, without the microphone
     - 20.4
     - 0
   * - aux_noise, ff_hot, code 7, 30 µA, without the microphone
     - 19.3
     - 0
   * - aux_dc, tt, +20 mV, 15 µA, without the microphone
     - 18.0
     - 0
   * - aux_dc, ff_hot, +20 mV, 15 µA, without the microphone
     - 17.4
     - 0

The review of the auxiliary input counted 73 transient operating points in 42 runs of a whole
sign-off run at that commit (Design review, case 36). The dc row's fallbacks took about 92 s a
run against about 7 s for a run that converged.

Runs after the two passes
~~~~~~~~~~~~~~~~~~~~~~~~~

Run S8 is the `signoff run signoff/koksa.toml` inside ``.ci/run`` on a clean clone of commit
139d7f4 with an empty HOME and nothing else running on the 8 cores. Its run folders were
counted with ``python3 tools/run_cost.py build/signoff/koksa``, which adds up the CPU time that
benches/two_pass.py prints for its ngspice passes and takes a deck's wall time where a bench
runs no two passes (function, bias_startup, ctrl and flow). Every operating point in the table
came from Newton.

.. list-table::
   :header-rows: 1

   * - run
     - CPU s
     - transient operating points
   * - aux_ramp, ss_cold, 30 µA, tone off
     - 272.6
     - 0
   * - model, ss_cold, 15 µA
     - 256.1
     - 0
   * - model, ff_hot, 15 µA
     - 242.4
     - 0
   * - model, tt, 15 µA
     - 240.9
     - 0
   * - model, tt, 30 µA
     - 232.6
     - 0
   * - model, ff_hot, 30 µA
     - 226.0
     - 0
   * - model, ss_cold, 30 µA
     - 225.2
     - 0
   * - aux_ramp, tt, 30 µA, tone off
     - 221.8
     - 0
   * - aux_ramp, ff_hot, 30 µA, tone off
     - 220.4
     - 0
   * - aux_ramp, ss_cold, 30 µA, tone on
     - 204.4
     - 0

The 307 runs took 7889 s in all (7323 s of CPU in the 296 two-pass runs and 566 s of wall
time in the 11 others), and no log of any of them holds a transient operating point. In 10
first passes a start of ctl failed Newton and the next start converged (aux_dc, aux_loop and
aux_noise without a microphone, and one dc sample at tt, 30 µA). The spec phase took 1063 s
of wall time against 2545 s at commit 1ae85f7, and the whole of ``.ci/run`` 1321 s. The six
runs of the drawn core's loop bench in ``signoff run signoff/koksa_core.toml`` took 62 s of
CPU, also with no transient operating point. The model bench is now among the longest: at tt
and 15 µA its clip stair took 133 s of CPU and its 1 kHz tone 91 s, and its three small-signal
block simulations and their first passes 16 s together.

Fast settle and power-down
--------------------------

These runs back the modes beyond their rows. The window bench and the function bench run
koksa_ctrl through d_cosim on the extracted core, as the rows do, and ``make modes`` repeats them.
Each run names the commit it was made at. The commits after it changed the circuit only by
the two idle pins of koksa_aux (Design notes, Without a microphone the coarse shunt moves out
too far), which are off in power-down.

Restart after 1 s of power-down at ss_cold (2.6 V, 0 °C), 30 µA, from the operating point in
power-down with the microphone's gate at its relaxed DC charge, commit a6f4505. The output is
back within 10 mV of vref 17.6 ms after pd falls, as after the 100 µs power-down of the
pd_wake row at the same corner, because the hold keeps the microphone's gate charge::

   signoff sim signoff/koksa.toml window --corner ss_cold --at imic=30u --at wake=1 --at t_trigger=1
   window ss_cold imic=30u t_trigger=1.0 wake=1.0: fast_close=1.026, fast_v=4.2371e-12, pd_v=4.3732e-12, window_ms=25.948, settle_ms=17.602, exit_mv=0.80875, end_err_mv=0.57783

The bias alone with its loads, after 1 s of power-down at the same corner, commit a6f4505 (iop
and itail within 1 % of their final values, in ms)::

   signoff sim benches/blocks/corners.toml bias_wake --corner ss_cold
   bias_wake ss_cold: ... iop_final_ua=0.82729, itail_final_pa=61.722, t_iop_ms=0.13, t_itail_ms=5.732

Without a microphone, at tt, waking from power-down, commit 0fe312e. ctl travels from vdd at
the fast tail's slew, the window closes with out still 250 mV from vref, and the normal servo
brings it within 10 mV after 168 ms. This case is recorded and not judged::

   signoff sim signoff/koksa.toml window --corner tt --at imic=30u --at wake=1 --at with_mic=0 --at t_after=150m
   window tt imic=30u t_after=150m wake=1.0 with_mic=0.0: fast_close=0.026116, fast_v=2.3354e-11, pd_v=2.4399e-11, window_ms=25.947, settle_ms=167.82, exit_mv=249.6, end_err_mv=6.8685

A settle edge under a loud tone, at tt and 30 µA, with 80 mV peak at 1 kHz on the electret
(359 mVrms at the output) and no step in the current, commit 0fe312e. The bench judges the
output's mean over each tone period. Inside the window the mean stays within 7.5 mV of vref.
When the window closes the mean moves to +35.7 mV 6.4 ms later and is back within 10 mV
25.3 ms after the close (51.3 ms after the edge). The mean had already moved by 20 mV 1 ms
after the close, and the cause of that jump was not traced. You should therefore pulse settle
while the microphone is quiet::

   signoff sim signoff/koksa.toml window --corner tt --at imic=30u --at wake=0 --at tone_mv=80 --at step_ua=0
   window tt imic=30u step_ua=0.0 tone_mv=80.0 wake=0.0: fast_close=0.026118, pd_highest=6.2993e-08, fast_v=2.356e-09, pd_v=2.4398e-11, window_ms=26.031, settle_ms=51.349, exit_mv=6.9692, end_err_mv=5.7524

The windowed runs cost most of the sign-off's new time. In run S12 (``.ci/run`` on a clean
clone of commit e6705e4, ``make run-cost`` on its folder) the window bench's wake run at tt and
30 µA took 101 s of CPU, 72 s of it in the transient with the clock running for 876 clocks and
29 s in the first passes, and the function bench at the same corner 189 s (cold start 90 s and
warm start 99 s, run at once). These are the ten longest runs of S12:

.. list-table::
   :header-rows: 1

   * - run
     - CPU s
     - transient operating points
   * - function, ff_hot, 15 µA
     - 218.1
     - 0
   * - function, ff_hot, 30 µA
     - 213.0
     - 0
   * - function, ss_cold, 30 µA
     - 205.3
     - 0
   * - function, tt, 15 µA
     - 198.9
     - 0
   * - model, ss_cold, 15 µA
     - 194.0
     - 0
   * - function, ss_cold, 15 µA
     - 193.8
     - 0
   * - model, ff_hot, 15 µA
     - 193.3
     - 0
   * - function, tt, 30 µA
     - 189.2
     - 0
   * - model, ss_cold, 30 µA
     - 187.5
     - 0
   * - model, tt, 30 µA
     - 185.6
     - 0

The 331 runs took 9858 s of CPU in all, and no log holds a transient operating point. 44 Newton
attempts of the first passes and shunt steps failed, and in every run a later attempt converged. The spec phase took
1321 s of wall time, the faults 304 s, and the whole of ``.ci/run`` 1776 s.
