Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who were given only the
requirements and the plan. They worked cases by hand and ran no simulation. Each finding below
names the case that failed, how serious it was, what changed, and the row or recorded run that
now covers it. A second set of cases was raised later from the plan and the specification alone
and is listed after the first.

Rows are those of the sign-off configuration. Recorded runs are make targets whose output is quoted
in Recorded runs with the command that made it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Capacitance from ctl to vss divides against C_int, so the gate of M_c lags vdd and out
       moves by Rf·G_c·C_p/C_int. About 30 fF of route and junction gives −49 dB at ff_hot and
       30 µA, and C_int's bottom plate on ctl (0.4 pF to substrate) gives −28 dB in silicon while
       the schematic passes.
     - blocks psrr
     - C_int has its top plate on ctl and its bottom plate on vdd. The plate's substrate
       parasitic sits on the vdd side (cw_cint_plate). ctl's wire load returns to vdd because it
       runs over a vdd shield, with at most 10 fF to vss.
     - psrr row at every corner and bias; the planted fault that returns C_int to vss
   * - 2
     - A bypass capacitor from the node between M_c and M_cas to vss draws jωC·v_dd, because
       that node follows vdd (2 pF gives −51 dB at ss_cold).
     - blocks psrr
     - No capacitor to vss on ctl, on M_c's source or on the node between M_c and M_cas.
     - psrr and psrr_hf rows
   * - 3
     - The 1 kHz rejection paths add in phase, and the op-amp's share is multiplied by a noise
       gain of 2, so the plan's 60 dB design summed to 48 to 56 dB.
     - blocks psrr
     - Coherent budget: cancellation output resistance at least 1 GΩ, ctl capacitance to vss at
       most 10 fF, op-amp open-loop rejection at least 80 dB with cascoded vdd-referenced PMOS
       loads. The sum is 1.2 mV/V (58 dB).
     - psrr row; ``make psrr-paths`` prints each path's share at tt
   * - 4
     - An OTA with a nA output gives G_m = 14 nS and f_L of 170 to 200 Hz, failing the low
       corner and adding about 31 µV of servo noise.
     - blocks low_corner, noise
     - OTA tail of about 75 pA at tt from a PTAT line over rppd, so f_L scales as 1/(R·C_int).
     - servo bench prints i_tail_pa and f_low_hz at every corner
   * - 5
     - Below the boost threshold the OTA slews out at 4π·n·U_T·f_L whatever C_int is, so settling
       from 0.7 V takes about 1.45/f_L, up to 250 ms at ss_cold. The plan's 50 ms target and a
       100 ms bench fail the start-up row.
     - blocks startup
     - f_L between 12 and 22 Hz, start-up target 300 ms, a 0.6 s function bench whose tone starts
       after the servo has settled, a whole-period DFT over the last ten periods, and a void run
       when the mean output drifts by more than 2 mV over the last 20 ms.
     - function bench prints t_settle_ms; startup row
   * - 6
     - With its gate at 0 V at power-up the bench microphone's gate charges to +0.27 V, and the
       JFET draws 40 µA instead of 30 µA until the 10 GΩ discharges it (τ about 9 s).
     - blocks startup and function at ss_cold
     - The function bench's gain run starts the gate at −(Cgd·vref + Cgs·imic·Rs)/C_T, so that it
       settles at 0 V, and voids a run whose microphone current ends more than 2 % from imic.
       The same bench also starts once from a discharged gate (second review, case 2).
     - function bench prints imic_ua and vout_err_mv for both starts
   * - 7
     - The microphone drives its own degenerated gm through Cgd/C_T, so the op-amp's noise gain
       is 1.6 to 2 in band, and with f_L up to 50 Hz the noise budget reaches 29 to 30 µV. A
       0.5 µm wide R_deg adds about 28 µV of 1/f noise.
     - degrades noise
     - Noise budget with the real noise gain, f_L at most 22 Hz, op-amp pair at 8 µA, R_deg at
       least 3 µm wide.
     - noise row at every corner; ``make noise-contributors`` at ff_hot
   * - 8
     - The DC error omits the OTA's finite gain: ctl moves about 1.25 V from the OTA's
       zero-current point, and with 50 pS of output conductance the error is 53 to 100 mV.
     - blocks dc_error
     - OTA output conductance at most 10 pS at every corner, and mismatch samples at every
       corner.
     - dc_error row, 30 samples at each corner
   * - 9
     - A failed operating point silently becomes the power-up state, in which .noise reads low,
       so the noise row passes on a dead circuit.
     - wrong measurement
     - Every bench that starts from an operating point checks sense within 20 mV of vref, out
       within 100 mV of vref and the microphone current within 5 % of imic, and voids the run
       otherwise.
     - ``make void-check``, the noise bench with the OTA's tail opened
   * - 10
     - ngspice's JFET CGS and CGD are depletion capacitances, about 81 pF and 130 pF at bias,
       so the loop bench read the phase margin 3.5° low and the two microphone files disagreed.
     - wrong measurement
     - CGS = CGD = 0 in the JFET model, with linear 160 pF, 120 pF and 720 pF capacitors in both
       microphone files.
     - ``make mic-check`` prints the JFET's own capacitances as zero
   * - 11
     - g_m2 of 270 µS puts the second pole at 2.2 times the crossover only up to 150 kHz, and a
       1 MHz GBW gives 52° before the mirror pole and extraction.
     - degrades phase_margin
     - GBW at most 0.6 MHz at every corner, g_m2 at least 300 µS at the corner with the highest
       crossover.
     - phase_margin row at every corner; the loop bench prints ugf_khz

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 10 kHz tone at 300 mVrms lifts the OTA pair's common source on each positive
       half-cycle, and 75 pA can pull that node down at only 7.5 V/ms against 26.6 V/ms needed.
       The pair rectifies the tone and the servo settles with the mean output about 0.13 V off.
     - blocks dc_error under loud treble
     - A 250 Hz low-pass (28 MΩ of rhigh, 20 pF of cap_cmim) feeds the OTA's linear pair. The
       boost still sees out directly.
     - treble_dc row at every corner and bias; the planted fault that wires the pair to out
       unfiltered
   * - 2
     - The function bench precharged the microphone's gate to −0.24 V, a state that a
       discharged microphone does not have. From 0 V the gate charges to +0.27 V at power-up
       and the JFET draws 40 µA at 30 µA bias, which a 34 µA cancellation source cannot carry
       at ss_cold, so out would clip for seconds.
     - blocks startup at ss_cold
     - The function bench starts twice: once from a discharged gate, judged by the startup row
       without the current check, and once from the settled gate for the gain. The cancellation
       source delivers 48.5 µA at ss_cold with ctl pulled low by the boost.
     - startup row, which reads vout_err_mv of both starts at every corner and bias

Review of the first cut
-----------------------

The first cut of the whole circuit was reviewed on its netlists and waveforms, with short runs
of the project's benches on tones, loads and corners that its rows did not use. Six cases came
back (12 to 17, numbered after the second review's). The rows that cover them run on the
extracted core. Cases 18 to 20 were found while the core was drawn and the servo was redesigned.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The servo's boost conducted inside the output's linear swing at ff_hot, because it
       tripped on out about 0.6 V from vref. A 300 mVrms tone at 100 Hz pulled the mean output
       95 mV low, and the boost set the 1 % THD point.
     - blocks dc_error under signal, and the dynamic range
     - The boost detects lost regulation at the sense node, which leaves vref only when the
       op-amp saturates. Its pairs trip 86 to 128 mV from vref at sense, and leak at most
       0.5 pA into ctl inside that window (block bench ota_dc at ss_cold, tt and ff_hot).
     - bass_dc row at every corner and bias; ``make levels`` records output DC and THD against
       level and the recovery from a burst
   * - 13
     - THD was read on a record whose mean drifted 4.7 mV over the ten periods that the DFT
       reads.
     - wrong measurement
     - THD is fitted with an offset and a ramp beside the tone and its harmonics, and the run is
       void when the ramp exceeds 2 mV over the ten periods. The THD bench now records after
       50 ms instead of 5 ms, because the slower servo still moved 2.1 mV at ff_hot and 30 µA.
     - the THD script's tests with a sine plus a ramp of each sign, and one that voids; the
       thd row
   * - 14
     - signoff/pending quoted noise and THD from an older run than the one in the README.
     - documentation
     - Every figure in pending names the run that made it.
     - signoff/pending against the README's run
   * - 15
     - The servo nulled the median of out, because its pair clipped on a loud lopsided signal
       that its 250 Hz input filter passed. A 100 Hz tone with its second harmonic 6 dB down and
       90° behind moved the output DC by +117 mV at tt.
     - blocks dc_error under signal
     - The pair sees half of out's excursion from vref behind two RC poles (30 to 54 Hz over
       corners), so the tone reaches it at tens of mV, where it is linear. f_L moved down to
       5.9 to 9.8 Hz, which pays for the larger tail in noise.
     - vowel_dc row at every corner and bias; ``make mc`` runs it with 30 mismatch samples at
       ss_cold and ff_hot; the planted fault that wires the pair to out
   * - 16
     - The four bias block benches instantiated the bias with five nodes and did not run, and
       the bias's own start-up was shown nowhere.
     - wrong measurement
     - The benches connect every port and run through ``signoff sim`` at any corner.
     - bias_startup row at every corner, from a 1 µs and a 10 ms ramp; ``make restart`` for a
       100 ms ramp and a brown-out
   * - 17
     - The op-amp's mirror output device sat 3.7 mV from triode at ff_hot, and the open-loop
       gain fell to 79 dB.
     - degrades margin
     - The mirror is 8/20 µm instead of 4/20 µm, which leaves at least 172 mV of margin at every
       corner and crossing. The noise row still holds (24.4 µVrms at ff_hot, 30 µA, extracted core, run S2 of the README).
     - opamp_open_loop block bench prints mirror_margin_mv; ``make crossings``
   * - 18
     - The extracted core stuck at 15 µA with out 0.7 V low, because ngspice's 1 pS gmin on
       each of M_c's 40 fingers drew most of the servo's 75 pA tail from ctl.
     - blocks every row on the extracted core
     - Every whole-circuit bench sets gmin to 1e-15 beside its 100 TΩ node shunt.
     - every row, which simulates the extracted core
   * - 19
     - After the transient operating-point fallback, a voltage source's branch current can be
       off by nA while the node voltages are settled. The servo bench read its 75 pA tail as
       2149 pA.
     - wrong measurement
     - The servo bench reads the tail from the OTA's mirror device.
     - servo bench prints i_tail_pa at every corner
   * - 20
     - The operating-point guard check ran the noise bench on the extracted core, whose GDS a
       fresh copy of the project does not have, so it failed for want of a file and not for the
       guard.
     - wrong measurement
     - The check runs the bench on the schematic, which holds the servo that it opens.
     - ``make void-check`` in CI

Review of the drawn core and of the auxiliary input's plan
-----------------------------------------------------------

The landed design with its drawn core and model was reviewed on a clean-clone CI run and by
short runs of cases that its rows do not use, and every one of those held. One case came back
from the landed design (21), and five from the plan for the auxiliary input and its control
logic (22 to 26). Cases 32 to 35 were found while the auxiliary input was built. The cases
numbered 27 to 31 concern the fast-settle and power-down modes, and follow in their own section.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - ``make typ`` on a fresh clone stopped on a missing build/layout/koksa_core.gds, because
       only ``make check`` drew the core that every whole-circuit row simulates.
     - blocks the main make target
     - Every target that simulates the whole circuit or the core depends on the GDS as a file.
     - .ci/run runs ``make typ`` first, on the clean checkout
   * - 22
     - A standing sink at sense mirrored from the bias would copy the reference's noise and
       line regulation into the output: 28.7 to 35 µVrms and about 51.5 dB at ff_hot, 30 µA.
     - blocks noise and psrr
     - R_sink is 800 kΩ of rhigh from sense to vss, 1 µm wide so that its 1/f noise stays low.
     - noise and psrr rows with the auxiliary input fitted; the noise bench prints R_sink's
       share with its thermal and 1/f parts
   * - 23
     - A 32.768 kHz clock through every whole-circuit transient would add about 690 000 time
       points and take a 0.6 s run to about 35 minutes.
     - blocks CI
     - The microphone benches run no logic and hold every tap open from a DC level through
       one of the logic's driver cells. aux_gain and aux_ramp clock only in bursts around each
       code change and hold the clock low in between.
     - the ctrl bench's clock-stop check; aux_ramp's CPU time at ss_cold in Recorded runs;
       CI's wall time in the README
   * - 24
     - .op, .ac and .noise see no clock edge, so a linearised aux bench could not reach its
       code through the logic and would measure every tap open while its guard passed.
     - wrong measurement
     - aux_noise, aux_loop, aux_dc and aux_off set the code from DC levels through the
       driver cells, print every switch gate and the aux current, and void unless exactly the
       code's tap conducts.
     - ``make wrong-tap-check`` in CI, which plants a level list one tap off and requires
       every linearised aux bench to void
   * - 25
     - An ideal dac bridge at a fixed 1.2 V would drive each level shifter harder than the
       logic does at dvdd = 1.08 V, so the weakest closing edge would never be simulated.
     - wrong measurement
     - Each dac bridge runs at the corner's dvdd into a driver cell from the kit's netlist on
       the bench's dvdd node, with 30 fF of route, which drives the block's level shifter.
     - aux_gain's shift_ns at ss, 0 °C, vdd 3.0 V, dvdd 1.08 V in Recorded runs
   * - 26
     - Without the microphone the servo runs at 2 to 5 Hz, so a 0.6 s bench ends before it
       settles, and an aux offset of 20 mV steps the output by about 160 mV.
     - degrades margin, wrong measurement
     - Benches without the microphone start from the operating point, run 40 ms from it and
       void if out moves by more than 2 mV, and print f_L. The recorded no-microphone run
       lasts 1.5 s. aux_ramp judges the switches' own click with aux at vref.
     - aux_dc, aux_noise and aux_loop without the microphone; aux_ramp; the offset ramp and
       the no-microphone run in Recorded runs
   * - 32
     - d_cosim's Icarus run serves one analysis, so a transient after an operating point ran
       the logic with no ports and left every tap open.
     - wrong measurement
     - A bench that runs the logic runs its transient alone and checks its operating point
       from the transient's first point.
     - aux_gain and aux_ramp, which void unless the taps are as each code needs
   * - 33
     - .noise with an input source that has no AC value aborts with a convergence message, so
       aux_noise printed no figure.
     - blocks aux_noise
     - The aux source carries ``ac 1``, and the settled-state check restores it.
     - aux_noise row
   * - 34
     - Without a microphone the whole-circuit operating point with the loop opened at the
       sense input ended on a singular matrix after every fallback.
     - blocks aux_loop
     - aux_loop sets a .nodeset near that state, in that case only.
     - aux_loop row without the microphone
   * - 35
     - Without a microphone at ss_cold the 600 ms transient fallback left out 237 mV from
       vref, because the servo settles over about a second there, and the guard voided the
       runs.
     - blocks aux_noise and aux_loop
     - Runs without a microphone fell back on a 1.5 s transient, and the 40 ms drift check
       still judges the state they start from. The fallback has since given way to the two
       passes of case 36.
     - aux_noise and aux_loop rows without the microphone at ss_cold

Review of the auxiliary input and its control logic
---------------------------------------------------

The landed design with its auxiliary input, level shifters, R_sink and koksa_ctrl was reviewed
on a clean-clone CI run, by reading its netlists, logic, flow script and benches, by short runs
of cases that its rows do not use, and by measuring why the whole circuit's operating point
fell back on a transient. Two cases came back.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - CI took about 3300 s against the 30 minutes aimed at. 42 runs of the sign-off fell back
       on the transient operating point (73 transient operating points in all, each analysis
       of a run repeating it) and took 7360 s of its 16 070 s of run time. From zero, Newton
       diverges, and dynamic gmin stepping follows a branch on which its added conductance
       drains ctl faster than the servo's 75 pA tail can supply, so out rails and the last
       jump of about 1.2 V on out lands by chance.
     - blocks CI's time
     - Every bench with an operating point runs through benches/two_pass.py: a first pass finds
       the state at a coarse shunt and tolerance, Newton alone raises the shunt to the bench's
       own, and the bench runs from every node of that state with every fallback switched off.
       The optran files are gone. Design notes, Operating point and run time.
     - the count of transient operating points and the ten longest runs in Recorded runs; the
       op_check recorded run at every corner; CI's wall time
   * - 37
     - A burst about 10 dB over the output's clip, on aux at code 7 or from the microphone at
       1 kHz, stopped on a 6e-17 s time step with trouble at vref. vref was only the first
       node of the matrix to fail: a Newton step of up to 50 µs spanned the output's turn
       into the bottom rail and did not converge again at any shorter step.
     - wrong measurement
     - The burst benches cap the step at 1/200 of the tone's period (5 µs at 1 kHz). The aux
       burst has a bench of its own, aux_burst.
     - the burst runs in Recorded runs, at tt, ss_cold and ff_hot

Review of the plan for the fast-settle and power-down modes
-----------------------------------------------------------

The plan for the two modes was reviewed before they were built, on the specification, the
plan and the netlists of the landed design. Five cases came back. Each is now covered by a row
of signoff/koksa.toml or by a recorded run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - Raising the servo's tail by 16 alone would put the crossover at 50 to 83 Hz, above the
       servo's input filter, and leave 11 to 14° of phase margin, with ringing that outlasts
       the window.
     - blocks the fast timing rows
     - In the window each section of the input filter, and the divider, gets a shunt of a
       fifteenth of its resistance through a transmission gate, so both poles move up with the
       tail and the divider keeps its two.
     - the fast_loop row, the servo's phase margin with the window open, every corner and bias
   * - 28
     - A second tail device switched at its gate would hang about 4800 µm² of gate on a 75 pA
       line, take over 100 ms to recover and leak 17 to 30 pA into the tail node in normal
       mode.
     - blocks the fast timing rows, degrades margin
     - The fast tail comes from its own 1 nA line (xmp_fast, a copy of tail1 in the bias) into a
       small diode, and a steering pair switches it into the tail node or to vdd. With the window
       closed the dump leg holds the pair's common source about 1 V above the tail node.
     - the servo bench prints the tail in both modes, its 90 % time after the window opens and
       the fast path's leakage into the tail node (i_off_pa), at every corner; the
       fast_leg_leaks fault
   * - 29
     - With pgate at vdd in power-down the hold stack pulls kick low and xmp_kick would drive
       about 10 µA into lines held at vss. Holding kick high instead would leave xc_kick to
       discharge through about 20 pA, about 55 ms at ss_cold.
     - blocks pd_current or pd_wake
     - xmp_kick_pd in series with xmp_kick's drain opens in power-down, and xmn_kick_pd holds
       kick at vss, so the kick acts at once on release.
     - the pd_current row, start-up path included, every corner and bias; the restart after
       1 s of power-down in Recorded runs
   * - 30
     - In power-down nothing would source the microphone's current, so the JFET would pull
       sense to about 0 V and its gate down by about 0.24 V. After a long power-down the gate
       relaxes, and release repeats case 6 with about 39 µA at the 30 µA bias.
     - blocks pd_wake in use while its bench passes
     - A pd-only hold in koksa_aux sources the microphone's current from vdd and keeps sense
       60 to 80 mV below vref, and R_sink's foot opens. The gate then moves by under 10 mV in
       power-down.
     - the pd_wake row, whose operating point is in power-down with the gate at its relaxed DC
       charge, every corner and bias
   * - 31
     - d_cosim delivers no input state at time 0, so a logic input held from time 0 would leave
       the flops unknown, and a run could measure the wrong mode.
     - wrong measurement
     - Every logic input of the windowed benches starts at the level opposite its first change
       and makes it after time 0. The one exception is pd_pin in the runs without power-down,
       held low from time 0, because a first change would power the macro down. Every bench
       prints fast and pd at the level shifters' outputs and voids the run unless both sit at
       the rail intended, and the runs without power-down void if pd ever leaves vss.
     - the voids in every bench (benches/mode_guard.spice), the function bench and the window
       bench
