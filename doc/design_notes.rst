Design notes
============

Each note records a failure met while the circuit was designed, with its cause and the fix
that was kept. Figures are from the schematic unless a note says extracted. Whole-circuit
figures come from ``signoff sim signoff/koksa.toml BENCH --schematic`` at the corner named
(``signoff run signoff/koksa.toml`` for the extracted core), and block figures from
``signoff sim benches/blocks/corners.toml BENCH --corner CORNER``.

Whole circuit and benches
-------------------------

Operating point lands on the power-up state at ff_hot
   At ff_hot with 30 µA, Newton, gmin stepping and source stepping all failed on the whole
   circuit, and ngspice's default transient operating point (10 µs) returned the power-up
   state: mic at −2.2 V, out at −0.6 V, ctl at vdd. The operating-point guard voided every such
   run, as intended. The cause is the servo and the bias, whose pA nodes leave Newton without a
   usable Jacobian (the OTA alone fails the same way). Each bench that starts from an operating
   point now sets ``optran 1 1 1 50u 600m 0``, so that a failed Newton falls back on a 600 ms
   transient, long enough for the servo to settle. The guard still judges the result, and
   signoff notes each run that needed the fallback. The fallback has since given way to a
   first pass that finds the state (Operating point and run time, below).

The transient operating point holds the microphone's gate charge
   ngspice's transient operating point keeps its sources at DC, so the gate of the bench
   microphone charged through Cgd and Cgs to +0.4 V and stayed there behind 10 GΩ, and the
   microphone drew 46 µA instead of 30 µA. A charge pulse on the gate does not help, because
   the sources do not move. The benches that start from an operating point give the gate
   100 MΩ instead, which settles it within the 600 ms and moves nothing at 10 Hz and above. The
   function bench, which judges start-up, keeps 10 GΩ.

A 1 pS shunt moves the output DC by 10 mV
   ``rshunt=1e12`` let the OTA alone converge, but it put about 1 pS on every node. On a servo
   whose tail is 75 pA that is several pA of error current, and the output DC moved from about
   1 mV to about 10 mV from the reference at tt. The benches use ``rshunt=1e14`` (0.01 pS).

The fast loop cannot be opened inside the core
   The op-amp's input, Rf and Cf all join the sense node inside koksa_core, so a bench had no
   wire to open for Tian's method. The op-amp now senses the pad through a pin of its own
   (sense), which the top level ties to mic. The loop bench opens the loop there.

The block supplies cancel each other in the supply-path split
   With the core and the OTA on separate supplies, each alone moved the output by 6.8 V/V
   because C_int ties M_c's gate to the OTA's supply, and the two shares cancelled to 0.6 mV/V.
   The core now takes the op-amp's supply on a pin of its own (vdd_amp), and the split keeps
   the cancellation source and the servo on one supply.

The bench microphone's current reads 2.3 % high at DC
   ngspice adds gmin (1 pS) across each JFET junction, which lifts the gate to 18 mV through
   10 GΩ at DC. The function bench, which starts from a supply ramp, lands within 0.3 % of
   imic, and the benches with 100 MΩ on the gate within 0.1 %.

ngspice's control language
   ``>`` and ``<`` in an ``if`` are redirections, so the guard uses ``gt``. Vectors of a
   ``meas`` vanish with the next analysis's plot, so figures are printed before the next
   analysis. The THD record must start before the ten periods that the DFT reads, because the
   first stored point lies after tstart.

The THD record still moved at ff_hot
   After the servo's input low-pass went in, the THD bench voided its run at ff_hot and
   30 µA: the mean output drifted 2.09 mV over the ten periods read 5 ms after the tone's
   onset, against the script's 2 mV bound, because the slower servo was still settling from
   the onset. The bench now records from 50 ms, where the drift is 0.013 mV.

The guard check needed a GDS it could not have
   Once every row simulated the extracted core, the operating-point guard check ran its noise
   bench in a fresh copy of the project, which has no GDS, and failed for the missing file. The
   check now runs that bench on the schematic, which holds the servo that it opens.

ngspice's averages read past the window's end
   A ``meas tran avg`` ends on the first time point past its ``to`` time, so under a loud tone
   it takes in part of a step beyond the window. A 0.42 V cosine at 100 Hz, averaged over ten
   periods at 100 µs steps, read -0.42 mV instead of zero. The vowel bench at 100 µs steps read
   a drift of -0.17 mV where its written record, averaged over the same windows, moved by
   0.001 mV. The DC benches now hold a 0 V PWL source whose corners lie on the window edges.
   Each edge then holds a time point, and only the first short step after it is misplaced, so
   the cosine's two windows read 0.2 µV and -42 µV.

The DC and THD benches ran far longer than their signals need
   The DC shift under a tone builds up and settles long before the old 1.1 s and 100 ms ends.
   The 100 Hz tone's mean, averaged over ten periods at a time, moves by 0.23 mV into the
   window that ends at 0.3 s and by 0.11 mV into the one that ends at 0.4 s (ff_hot, 15 µA),
   and it ends within 0.06 mV of its mean from 1.0 to 1.1 s. The lopsided signal settles more
   slowly, with a time constant of about 90 ms. Between the windows that end at 0.5 and 0.6 s
   its mean moves by 0.36 mV at ss_cold and 15 µA and by 0.23 mV at ff_hot and 30 µA, and it
   ends within 0.19 mV and 0.11 mV of its mean from 1.0 to 1.1 s. The 10 kHz tone's mean moves
   by less than 0.1 mV between the windows that end at 30 and 40 ms at every corner. The THD
   record's drift, which the THD script limits to 2 mV, peaks at about 1 mV 25 ms after the
   onset at ss_cold and falls to 0.34 mV by 50 ms.

   Each bench now stops once its figure has settled to well within a tenth of its margin, and
   takes the largest step that its tone needs. The truncation error holds the 10 kHz tone near
   3 µs steps whatever the cap, so only the treble bench's length counts. The 100 Hz benches
   take 100 points a period and the THD benches 200. The function bench's start from 0 V has
   no tone, and 200 µs steps read its output within 0.2 mV of the 100 µs steps. Its warm start
   is capped at 200 µs too, because the truncation error alone keeps about 28 points a period
   of the 1 kHz tone, and the gain then reads within 0.01 dB of the 20 µs steps.

   The filter-bypass fault still reads more than 130 mV on the 0.6 s vowel bench at tt,
   ss_cold and ff_hot, at 30 µA. The bass bench, though cheaper, reads only 5 to 8 mV with the
   fault, because a symmetric tone's median is its mean.

A deep burst stopped at the bottom rail with trouble at vref
   The 1 kHz bursts at twice 0.85 Vrms stopped on a 6e-17 s step with "trouble with node vref"
   at every corner tried on the extracted core, 67.6 ms into the burst at ss_cold, 10.8 ms at
   ff_hot and 72.1 ms at tt. The stops at ss_cold and ff_hot, and one more at ff_hot after a
   change that only moved the trajectory, each followed an accepted step of 23 to 50 µs at the
   bottom rail, while out fell into it at about 14 V/ms or while it left it. From that point
   Newton did not converge at any step down to the minimum, with ``itl4=100`` at ff_hot as with
   the default, and after the stop every node but those that sources hold read NaN. ngspice
   names the first node of the matrix that fails, and vref is the bench's first node after the
   supply and the reference source. With a probe node of 1 TΩ to vref placed first, the stop
   named the probe. vref itself moves by at most 0.26 mV (581 V/s) in these bursts. That is the
   gate charge of the op-amp's vref-side input quarters, about 0.25 µA through the 1 kΩ source,
   when drain_p swings up to within 7 mV of the tail at each bottom clip and drives them into
   triode. A 10 pF capacitor on vref left that excursion unchanged and is not the mend. The PSP
   model returns NaN near 1 MV across a device, which a diverging Newton iterate can reach on a
   step that spans the rail, and no shorter retry recovered from it. The burst benches now cap
   the step at 1/200 of the tone's period (5 µs at 1 kHz), so that no step spans the output's
   turn into a rail. Over the first 10.7 ms at ff_hot that took 14 073 iterations against 15 855
   and 816 rejected steps against 1 056.

Op-amp and cancellation source
------------------------------

Cascode gate below the bias compliance
   With its well on vdd, M_cas's threshold rises to about 1.2 V, so its gate must sit between
   0.2 V and 0.9 V, below the 1.2 V compliance of the bias sink. The 1 µA bias is mirrored at a
   quarter into an NMOS diode, and an NMOS sink pulls 0.25 µA through a vdd-referred PMOS diode
   stack, filtered to vdd.

ctl too low at ss_cold
   Both wells stay on vdd, because a well tied to a source would put capacitance to vss on a
   node that follows vdd. The body effect then raised M_c's threshold, and the first sizing
   (W/L = 40, 19.1 kΩ) put ctl at 0.74 V at 30 µA. M_c is now 800/5 µm and R_deg 18.0 kΩ,
   which gives 0.93 V.

Sink in triode broke supply rejection
   At ss_cold the cascode-gate NMOS sink was in triode, so the gate line was partly
   vss-referred and gave 1.4 mV/V from vdd to out. A 4/4 µm NMOS in weak inversion and a
   shorter stack diode give 0.09 mV/V.

Bias unit near the edge of saturation
   The self-cascoded bias unit at W/L = 0.5 had 20 mV of saturation margin. W/L = 0.25 gives
   40 to 50 mV at every corner.

Ideal integrator in the core bench
   With an ideal integrator standing in for the servo, ngspice landed on a railed state with
   ctl at 1e13 V. The core bench holds the integrator's DC gain near 100 and presets it by a DC
   sweep, so that out equals vref before the operating point is taken.

Servo OTA
---------

pA currents lost in the solver
   With the default abstol (1 pA), current readings were noisy at the 0.1 pA level and the
   output conductance read about 40 pS. The OTA benches use ``reltol=1e-4 abstol=1e-14
   rshunt=1e14`` and 10 mV DC steps, and every log is checked for failed stepping.

ctl floor
   ctl cannot go below the pair's tail node, because the out-side device then conducts
   backwards. With a 4/10 µm pair the floor at ff_hot was 0.85 V and the output conductance at
   0.9 V was 43 pS. A 2/40 µm pair lowers the tail node by about 0.1 V, for a floor of 0.63 to
   0.80 V.

The boost acted inside the output swing
   The first boost compared out with vref through a V_GS level shift, which trips near 0.6 V
   at ff_hot. A 300 mVrms tone at 100 Hz peaks at 0.42 V, so the boost conducted on its peaks
   and pulled the mean output 95 mV low. The boost now looks at the sense node instead. Sense
   leaves vref only when the op-amp has lost regulation (out at a rail at power-up, or a
   clipped peak), so no output that the op-amp still drives can trip it. Each side is a pair
   with a 16:1 W/L ratio on a 4 nA tail, which trips where the vref branch takes half of the
   tail, U_T ln 16 from vref. The block bench ota_dc reads the trips at 86 to 100 mV below and
   105 to 128 mV above vref, with 7.0 to 10.9 nA of pull and 8.4 to 13.7 nA of push, and at most
   0.5 pA into ctl for sense within 50 mV of vref (ss_cold, tt, ff_hot).

The servo nulled the median of out
   The OTA's pair is linear over about ±65 mV, and its 250 Hz input filter passed 100 and
   200 Hz almost whole. A loud lopsided signal drove the pair into clipping, and the servo
   settled where the clipped current averaged zero, which is the median of out and not its
   mean (+117 mV at tt). A wider pair costs noise, because at a fixed f_L the OTA's output
   noise grows with the square root of its linear range. The fix keeps the pair and shrinks
   the signal it sees. A divider halves the excursion of out from vref, and two RC sections
   (3 × 14 MΩ of rhigh and 60 pF each) filter it. Pair offset and every DC error still reach
   out, because the divider returns to vref. ota_dc reads the low-pass corner at 30 to 54 Hz
   and 100 Hz at −12.6 to −6.8 dB (ss_cold to ff_hot, where rhigh is 25 % low). With 42 MΩ
   sections the vowel bench read 31 mV at ff_hot, and doubling the resistance took it to
   5.2 mV, which follows the cube of the level at the pair.

Filter capacitors
   The filter takes 120 pF. HV gate oxide gives 4.2 fF/µm² at 1.2 V against 1.5 fF/µm² for
   cap_cmim, so each node carries four 120/30 µm NMOS capacitors with source, drain and bulk on
   vss. Their C(V) cannot shift the mean, because no DC flows through the resistors that feed
   them. The tail is raised to 16:10 of itail to keep the servo's gain with the halved input.

f_L and the servo's noise
   The servo bench reads f_L at 6.2, 7.6 and 9.8 Hz and the servo's phase margin at 72°, 73°
   and 75° (ss_cold, tt, ff_hot, 30 µA, schematic), against 9.2 to 14.2 Hz and 87° before the
   filter. The OTA's share of the output noise at ff_hot and 30 µA rose from 9.4 to 12.2 µVrms,
   and the total from 23.3 to 24.5 µVrms (noise bench, schematic).

Newton falls back on the transient more often
   With the filter's MOS capacitors and the new boost, Newton fails at tt on some benches and
   the 600 ms transient fallback takes over. The node voltages then agree with a converged
   run, but a voltage source's branch current can be off by nA: the servo bench read 2149 pA
   for a 75 pA tail. The servo bench now reads the tail from the OTA's mirror device.

Start-up
   From power-up, ctl must move about 1.7 V on 100 pF. The boost pulls it until the op-amp
   leaves its rail, and the pair then slews ctl at its tail current over the rest. The
   function bench settles within 100 mV in 180, 231 and 277 ms (ff_hot, tt, ss_cold, 30 µA,
   schematic).

Plan budgets left open
   These miss the plan's budgets, not a limit of the specification. f_L reads 5.9 to 9.8 Hz
   (low_corner row of the README's run S2) against the plan's 12 to 22 Hz, because the servo's
   pair now sees out through the divider and the low-pass. The 80 Hz limit is met, and the
   slowest start-up at any crossing settles in 348 ms (``make crossings``, ff_wcs, 30 µA). At
   ss_cold the cancellation source needs ctl at 0.60 V for 41 µA (block bench cancel_source),
   below the OTA's linear floor of 0.62 V (block bench ota_gout), so only the boost reaches it
   while the op-amp is saturated. The cold start at ss_cold still ends 3.5 mV from vref at 15 µA
   (startup row of run S2). On the extracted core the servo and cancellation path carries
   1.50 mV/V of supply to the output at tt and 30 µA (``make psrr-paths``), over the plan's
   1.2 mV/V in all. The psrr row is met with at least
   54.7 dB at every corner and crossing. The bias takes 4.28 µA at ff_hot against the plan's
   4 µA (block bench bias_dc), because every bias current follows U_T/R.

Bias
----

Operating point lands on the dead state
   Op-based runs of the bias alone fell back on a transient operating point with the
   reference off, because of the pA nodes of the tail chain and the start-up. The bias block
   benches use transients from a supply ramp, and the DC bench checks that the reference runs.

Start-up stuck in a DC sweep at ss_cold
   The first start-up pulled its kick node up through three PMOS diodes and down through an
   NMOS sense device. At ss_cold the stack gave about 1 pA, and the sense device held kick at
   0.56 V, so the bias did not start below 2.7 V. A diode stack's current spans about 300
   times over corners, so no sizing fitted both ends. The sense is inverted: a 25 nA PMOS copy
   of the reference raises kick, and a long NMOS stack only has to hold it low.

Line regulation of 2.3 %/V
   Drain-induced barrier lowering in the ratio device, whose drain follows vdd, moved the
   reference. A cascode on the ratio device, biased from a diode stacked on the diode branch,
   gives 0.35 %/V.

icas cascode out of compliance
   A strong-inversion cascode line put the sink drains near 1 V and icas in triode. A
   separate high-density NMOS diode fed with 57 nA from the first tail stage puts them at
   about 0.18 V.

itail mismatch of about 8 %
   1 µm wide tail mirrors matched poorly. 2 µm × 20 µm units and L = 8 µm on the NMOS
   mirrors give 5.4 % (10 seeds at tt). The longer L moved the reference, because the ratio is
   not fully in weak inversion, and R was trimmed again.

First cut over the current budget
   Two 1 µA branches and the outputs came to 3.9 µA at tt. A 4:1 PMOS ratio with K = 16 gives
   3.4 µA at tt. At ff_hot the bias takes 4.3 µA, because every current follows U_T/R.

Bias block benches stopped at "Too few parameters"
   The bias block benches instantiated koksa_bias with five nodes, but it has six since the
   servo's boost took a bias line of its own (iboost), so ngspice stopped before any analysis
   and none of the bias figures could be run again. The benches now connect iboost,
   take the supply from signoff's ``{vdd}`` and run through ``signoff sim
   benches/blocks/corners.toml`` at any corner. Each output drives the block that uses it:
   the op-amp as a follower, the cancellation source with ctl on vdd (as at power-up), and the
   servo OTA with its input at the reference. The compliance bench still holds its outputs with
   the swept sources. In the start-up bench, every ``meas`` that a figure uses is preset to a
   value it cannot take and checked, because a failed ``meas`` keeps the value of the previous
   pass through the loop.

The servo's tail diode needs about 20 ms
   With the OTA's own tail diode as the load of itail, the diode carried 7.3 pA of the 75 pA
   at 5 ms (tt), because its 780 µm² of gate charges at 75 pA. bias_dc now runs 40 ms, and the
   diode's channel current then agrees with itail within 0.01 % at every corner. itail itself
   reaches 90 % of its final value in 1.2 to 2.6 ms from a 1 µs ramp.

Layout rule scripts
-------------------

Two wide lines hid the gap between them
   KLayout's separation check shields by default. Where both lines are wide, the wide part of
   each line lies on its own edge and shields the gap, so two 0.5 µm Metal2 lines at 0.2 µm
   gave no violation. tools/check_wide_spacing.py turns shielding off. A pair seen through
   another line can then appear only where the nearer gap already violates, because a line
   that fits between the two sits closer than the limit itself.

Layout
------

The extracted core sticks at 15 µA
   The loop bench voided the extracted core at tt and ss_cold with 15 µA. Newton, gmin
   stepping and source stepping failed, and the transient fallback ended with out 0.70 V
   below vref and ctl at 1.61 V. A 2 s fallback ends in the same state. The schematic fails
   the same way once it is written finger by finger, as every extraction is, and converges
   with M_c as one 40-finger device. The cause is ngspice's gmin of 1 pS, which
   each of M_c's 40 fingers puts on ctl. At 1.6 V the 40 pS draw 69 pA, nearly all of the
   servo OTA's 75 pA tail, so the servo cannot pull out back to vref. With ``gmin=1e-15`` in
   the bench options, beside ``rshunt=1e14``, the same extraction reads 70.7° at tt and 71.9°
   at ss_cold (15 µA). Every whole-circuit bench now sets ``gmin=1e-15``, because each of them
   simulates the extracted core.

A floating shield in the extraction
   The first extraction of the whole core held ten nets with capacitance alone. Nine were
   resistor bodies, which the extraction always leaves floating. The tenth was the Metal1
   shield under ctl at the top level, which got no via because the ctl and vdd tracks there
   were a single point each. Both tracks now run to the left edge of the core, where ctl
   enters, and the shield is tied to the vdd track every 10 µm.

The core's block benches stopped on the extraction
   Through benches/blocks/corners.toml the core's block benches simulate the extracted core,
   whose resistor bodies float. core_loop_break had no node shunt, so at ss with 3.0 V and 0 °C
   every stepping method met a singular matrix and the integrator preset found nothing, and at
   ss_bcs ngspice ran past its 30 minute limit. core_loop_break and core_closed_loop now set
   ``rshunt=1e14``, and every crossing reads 69.2 to 74.7° of phase margin.

Model and its bench
-------------------

The clip stair started on a false offset
   The first stair in benches/model/clip.spice played a cosine, so that the servo would see no
   onset. The transient's operating point, however, took the cosine's peak at time zero as a DC
   level across the electret capacitor, and every later sample swung about that level less the
   peak. The output sat 0.58 V below vref in the first step and clipped on one side only, so its
   THD read 18 % at 0.57 Vrms. The stair now plays a sine, whose operating point sees 0 V, and
   steps its level at the sine's zero crossings. The first step then sits 4.8 mV below vref and
   THD reaches 1 % at 868 mVrms at tt, where the recorded level runs put it.

A clip fitted to an overdriven tone came out lopsided
   A fit of the clip curve to one tone at 1.2 Vrms of drive read 1.54 V above vref and 1.19 V
   below it, but the curve missed the record by 98 mVrms. Deep clipping lost regulation at the
   sense node and moved the output's mean up by 123 mV within five periods, so no memoryless
   curve fits it. The bench now reads the rails from the stair's last step (1.3 Vrms of drive)
   and sets the curve's sharpness so that the curve reaches 1 % THD at the level where the
   stair does, which is the figure the dynamic range needs.

C_int at a tenth does not move the low corner past 80 Hz
   The plan had the low_corner row catch C_int at a tenth of its value. With the patch the
   servo's crossover moves up against the two poles of its input filter (30 to 54 Hz), the loop
   rings, and the closed-loop response peaks instead of moving its -3 dB point tenfold. The low
   corner reads 21.4 to 34.9 Hz over the three corners and both biases, which meets the 80 Hz
   limit, while the servo's phase margin falls to 24.7 to 35.4°. The fault therefore names
   servo_margin. The model's f_L still moves with it (Recorded runs, The model and the C_int fault).

The noise fit found no white part on a ringing servo
   On the circuit with C_int at a tenth, the output density falls faster than 1/f from 100 Hz
   to 1 kHz, and the fit of white plus 1/f over 100 Hz to 10 kHz returned a negative white
   power, so the model bench stopped. The bench now fits 1 to 10 kHz alone when the full band
   gives no white part, and still scales the fitted density to the transistors' noise over
   100 Hz to 10 kHz. Runs of the design as drawn never take that branch.

The model's record ended one step short
   The model's driver writes every step from settle_s up to, but not including, settle_s plus
   record_s, while the THD and tone measurements read whole periods back from the record's
   end. Ten periods asked for 10 ms and found 9.999 ms. The model bench now asks the driver for
   a step and a half more than it reads.

Auxiliary input and control logic
---------------------------------

.noise aborts when its input source has no AC value
   The first aux_noise run at tt stopped with "Too many iterations without convergence" and
   "noise simulation(s) aborted", although its operating point had converged and a copy of the
   microphone noise bench with the same code converged too. The difference was the input
   source: vaux was written as a plain DC source, and ngspice's .noise refuses an input source
   without an AC value under that misleading message. vaux now reads ``dc 1.2 ac 1``, and the
   settled-state check restores the AC value that the bench sets in ``aux_acmag``.

A control-language name that is also a node reads the node
   The benches first passed the microphone switch as ``mic`` and the tone switch as ``tone``
   through .csparam. Both are also node names, so ``if mic gt 0`` read v(mic), 1.2 V, and the
   run without a microphone checked a microphone current that was not there and voided. The
   switches are now ``with_mic`` and ``tone_on``, which name no node.

d_cosim serves one analysis in a run
   aux_ramp first took an operating point and an .ac to size its tone, then ran its
   transient. The second analysis found "This VVP simulation has already run and can not be
   reused", the logic's ports fell to zero and every tap stayed open. A bench that runs the
   logic therefore runs its transient alone. aux_ramp plays a fixed 70 mV tone, which gives
   300 to 330 mVrms at the output and is printed as vout_mvrms, and it checks the operating
   point from the transient's first point.

The operating point without a microphone ends on a singular matrix
   aux_loop without a microphone failed at tt after gmin stepping, source stepping and the
   600 ms transient fallback, with every node of the core at NaN. In that state the
   cancellation source carries only R_sink's 1.5 µA and ctl sits about 0.6 V below vdd, far
   from where Newton starts. The bench sets a .nodeset on out, mic, sense and ctl for that case
   only, and it then converges (82.1° at tt). The same state in aux_dc and aux_noise converges
   without one, and each of those benches runs 40 ms from the operating point and voids it if
   out moves by more than 2 mV.

The kit's level shifter has no place in the drawn core's configuration
   The first cut took the kit's sg13g2_LevelUp from its IO netlist. The whole circuit's
   configuration could name that netlist for the cell, but the drawn core's configuration,
   whose loop bench fits the auxiliary input at sense, requires a layout for every cell it
   names and found no schematic for one it does not. The level shifter is now the block's own
   (koksa_shifter): an LV inverter on dvdd and a cross-coupled HV latch whose pull-downs are
   wide against long, narrow loads.

The auxiliary input doubled the cost of every microphone bench
   With seven level shifters of eight devices and a driver cell for each tap, the THD bench
   took 57.6 s of CPU at tt on the schematic against 28.3 s without the auxiliary input, and
   the first whole-circuit sign-off run took 31 minutes for its rows alone. Runs with parts
   removed showed the shifters at about 15 s and the drivers at about 6 s, with the string,
   switches and sink at 2 s. The switch gate now hangs on the shifter's latch, without an
   output inverter, because it has a whole clock to settle, and the microphone benches hold
   every tap through one driver cell over the seven routes. The THD bench then takes 43.2 s.

Fewer, wider cascode fingers broke the drawn core's loop bench (tried, taken back)
   Magic writes every finger of the drawn core as a device of its own, and the core's 257
   transistors in the extraction are most of each whole-circuit run's device evaluations.
   Commit aad1378 drew the op-amp's two cascodes, which need no unit matching, with fewer,
   wider fingers: M_tail_cas in 16 fingers of 16 µm (was 32 of 8 µm) and M_load_cas in 40 of
   20 µm (was 100 of 8 µm); fingers over about 20 µm left P+ more than 20 µm from the row's
   well tie (LU.a). The core's extraction fell to 181 transistors and the THD bench at tt and
   30 µA took 102.3 s on one thread against 128.1 s, run side by side on an idle machine. But
   in the drawn core's own configuration the loop bench at tt and 30 µA then failed Newton,
   and its 600 ms fallback stopped on a too small time step at iboost (clean-clone CI of
   commit 61b0675), with or without method=gear; the whole circuit's configuration met every
   row. The cascodes are drawn as before until that is understood.

A control-language variable swallows the dot after it
   The switch-gate guard first probed ``v($aux_path.gate$tap)``, which ngspice read as the
   variable ``aux_path.gate``. Variables in vector names are now written as ``{$aux_path}``,
   which ends the name at the brace.

The flow target did nothing
   ``make flow`` answered that flow was up to date, because the folder flow/ exists. The
   target is phony.

R_sink stops Newton at ff_hot and 15 µA
   With R_sink at sense, the whole circuit's operating point at ff_hot and 15 µA fails Newton,
   gmin stepping and source stepping, and every bench there falls back on the 600 ms transient.
   The same run with R_sink removed, or replaced by an ideal 800 kΩ, converges at once, and a
   .nodeset on ctl alone, even at its settled value, does not help. The fallback's result is
   judged by the same guards, so the figures stand, but each analysis of such a run repeats
   the fallback. A .nodeset of every node from a settled state converges, which leaves the
   fallback as the cheaper course for now.

   It is the sink's current, not the rhigh model, that decides. Run on the deck of mismatch
   sample 1 of the dc bench at ff_hot and 15 µA, where R_sink reads about 560 kΩ: an ideal
   560 kΩ in its place fails the same way, while an ideal 650 kΩ or 800 kΩ converges by
   dynamic gmin stepping. One rhigh of the whole length instead of four segments, each
   segment's body on its own lower terminal, a .nodeset on the segments' joints, abstol at
   1e-12 and itl1 at 1000 all still fail. In the 30 mismatch samples of the dc row the
   fallback ran in 8 at ff_hot and 15 µA, 9 at tt and 15 µA, 4 at ss_cold and 15 µA, and in
   1 to 3 at 30 µA (the clean-clone CI of commit 0c72684).

A larger step for the fallback leaves it unsettled
   ngspice's transient fallback takes its step from the optran command as the largest step,
   and at 50 µs the fallbacks were most of CI's time: the dc bench's mismatch sample 18 at
   ff_hot and 15 µA, which falls back once, took 76.3 s on one thread, where a run that
   converges takes a few seconds. On that deck the output error read 1.386 mV at 50 µs,
   1.355 mV at 100 µs (57.3 s) and 1.437 mV at 200 µs (30.6 s), and at 1 ms the guard voided
   the run with the microphone's current 9.2 % off. A whole ``make check`` outside CI with the
   cap at 200 µs then voided two of the 180 dc runs (ff_hot, 15 µA sample 14 and 30 µA sample 22)
   and the drawn core's loop bench at ss_cold and 30 µA: on sample 14 the fallback ended
   with out 455 mV above vref and ctl 135 mV from its settled value, where the 50 µs and
   100 µs fallbacks end with out 0.65 mV from vref. The cap stays at 50 µs.

Newton needs a start near the bias's running state
   On the deck of the dc bench's mismatch sample 1 at ff_hot and 15 µA, a .nodeset of every
   node from the settled state (written by ngspice's wrnodev after the fallback) lets Newton
   converge at once, and it reads 0.996 mV where the fallback's end state read 1.480 mV. The
   bias's nodes, the named nodes of the extracted core and the top-level nodes (48 in all)
   are enough; any of those groups left out, or the OTA's nodes alone, and Newton fails as
   before. The same 48 values converge mismatch sample 22 at ff_hot and 30 µA, but not
   samples at tt and ss_cold, even with the nodes near vdd written relative to vdd.

   Commit 0438259 gave the benches a .nodeset for each corner, picked by the corner's supply
   and written by a generator from an operating-point bench at 30 µA: the bias's nodes, the
   extracted core's named nodes and the nodes between the blocks. Of the six tt mismatch
   samples of the dc row that had fallen back, five then converged, and read 0.45 to 0.69 mV
   less output error than their fallbacks, whose end states had not quite settled. But where
   Newton still fails, the fallback starts from the .nodeset's voltages with every other node
   at zero. The wrong-tap check's aux_loop run on the schematic, where the extracted names
   are absent, then stopped on a too small time step instead of voiding, and the drawn core's
   loop bench at tt and 30 µA, on the wider cascode fingers above, voided with out 1.53 V from
   vref (without the .nodeset its fallback stopped on a too small time step). With the .nodeset kept to the
   whole-circuit benches and the servo bench and the wider cascode fingers above, the
   clean-clone CI of commit 61b0675 took 1740 s and met every row of the whole circuit, but
   the drawn core's loop bench failed as described above. Both changes are taken back; the
   .nodeset needs a start for every node, or a fallback that ignores it, before it can stay.

The fallback does not settle the circuit without a microphone at ss_cold
   aux_noise and aux_loop without the microphone voided at ss_cold on the extracted core,
   with out 237 mV from vref after the 600 ms fallback, because the servo runs at about 3 Hz
   there. A .nodeset that lets the schematic converge does not help the extracted core. Runs
   without a microphone now fall back on a 1.5 s transient (benches/optran_slow.spice), and
   then hold within 0.11 mV over the 40 ms check. One such run of aux_noise takes about
   9 minutes, so the row without the microphone is judged at code 7 only, and the row over
   every code runs with the microphone.
   Both fallbacks are gone now (Operating point and run time, below), and these runs start
   from Newton's point.

A shorter THD record for the auxiliary input held a repeated time point
   To save CI time, aux_thd's record was moved to start at 24 ms instead of 49 ms. In run S5
   three of its six runs then gave no value, because the written record held two rows at one
   time and the THD script refuses a time that does not increase. The record starts at 49 ms
   again, as in the microphone's THD bench, and the six runs repeated on the extracted core
   read at most 0.0033 % (ss_cold, code 7).

Operating point and run time
----------------------------

The transient fallback was most of CI's time
   Every bench that starts from an operating point fell back on a 600 ms transient (1.5 s
   without a microphone) wherever Newton, gmin stepping and source stepping failed, and each
   analysis of a run repeated it. From zero, Newton diverges, and dynamic gmin stepping then
   follows a branch on which its added conductance drains ctl faster than the servo's 75 pA
   tail and the boost can supply, so out rails near vss and the last step of about 1.2 V on
   out lands by chance. R_sink's value, the finger count and partial .nodesets only moved that
   chance.

   Each bench now runs through benches/two_pass.py. A first pass finds the state from zero at
   ``rshunt=1e12``, ``reltol=1e-3`` and ``abstol=1e-10`` with ctl started 1 V below vdd, which
   gmin or source stepping reach every time. Newton alone then raises the shunt to the bench's
   own 1e14 Ω from that state, and halves a step that it cannot follow. The bench itself runs
   from every node of the last state as .nodeset lines, with gmin and source stepping and the
   transient fallback switched off (``optran 1 0 0 0 1 0``), so a failed operating point is an
   error. On the dc row at ff_hot and 15 µA (30 mismatch samples, the extracted core,
   ``signoff sim signoff/koksa.toml dc --corner ff_hot --at imic=15u``), every sample
   converged, and the 30 runs took 232 s of CPU against 576 s before. The 22 samples that
   Newton had solved before read the same to within 1.1 µV, and the 8 former fallbacks read
   0.30 to 0.48 mV apart, because the fallback had not quite settled.

One jump from the coarse shunt is too far for the drawn core's loop bench
   At tt and 15 µA the first pass leaves out at 1.097 V, because 1 pS on every node moves it by
   about 0.1 V (A 1 pS shunt moves the output DC by 10 mV, above). The drawn core's loop bench
   then failed Newton at 1e14 Ω from there, and gmin and source stepping, which start from
   zero, failed after it. From a state at 1e13 Ω it converged at once and read 71.2736° against
   71.2722° from the bench's own Newton before. The first pass therefore raises the shunt in
   steps, each tried by Newton alone.

wrnodev's six digits spoil the start
   The first cut carried the state through ngspice's wrnodev, which writes six significant
   digits. In the first sign-off run with it, every run of the loop bench and one of aux_loop
   failed Newton in the bench from the state at 1e14 Ω, although the same state had just
   converged. At ss_cold and 15 µA the loop bench converged from the state written to full
   precision (72.3722°), and also from the coarser state at 1e12 Ω (72.3727°). Each state is
   now written as an ASCII raw file and read back to full precision.

Newton circles around the point in the loop benches and without a microphone
   Even from a full-precision state, Newton in the loop benches and in every run without a
   microphone moved sense by tens of µV each iteration and never met its tolerance. The nodes
   that ngspice flagged were the boost's dead_hi at about 5 mV, which moved by about 7 µV, and
   the branch current of the aux source, which moved by 2 nA through the 26 kΩ of code 7. The
   same happened with reltol at 2e-4 and 5e-4, vntol at 10 µV and itl1 at 1000. With
   ``reltol=1e-3`` and ``abstol=1e-10`` Newton converges, so the loop benches and the runs
   without a microphone (aux_dc, aux_noise, aux_loop, the offset ramp and the no-microphone
   bench) take those tolerances, which their .ac and .noise analyses use for the operating
   point alone. The offset ramp is one transient with d_cosim, whose own operating point
   needs them, so it runs at them throughout. Every other run keeps ``reltol=1e-4`` and ``abstol=1e-14``. Where Newton still
   fails in the bench, the bench runs again from the state before, up to three states. The
   loop bench then read 70.063° at ff_hot and 15 µA (70.1° in run S5) and aux_noise without the
   microphone 41.788 µVrms at ff_hot (41.8 µVrms in S5).

A start-up from 0 V needs its reference at 0 V too
   The no-microphone bench ramps the supply from 0 V after its operating point and .ac
   analyses, with vref left at 1.2 V. Under the two passes its transient's operating point has
   only Newton, which found no point with vdd at 0 V and vref at 1.2 V, so ``make no-mic``
   failed at tt. vref now ramps with the supply, as in the function bench and op_check. The
   bench's looser tolerances had also been set by ``.options``, so the 1.5 s start-up ran at
   ``reltol=1e-3`` as well. They are now set by ``option`` for the operating point and the .ac
   analyses alone, and the start-up runs at the bench's own ``reltol=1e-4``.

ngspice applies .options inside a false .if
   The looser tolerances of the runs without a microphone were first set by ``.options``
   inside ``.if (with_mic == 0)``. ngspice applied them to every run, so the microphone runs of
   aux_dc, aux_noise and aux_ramp ran at ``reltol=1e-3`` too, and aux_ramp's transient at
   ss_cold then stopped on "time reversal" errors from d_cosim's Icarus shim, which it never
   gave at 1e-4. The tolerances are now set by the control language's ``option`` command
   under ``if with_mic eq 0``.

The operating point against a settled start-up
   benches/blocks/op_check.spice finds the operating point of the whole circuit with the JFET
   microphone at 15 µA through the two passes, then starts the same circuit from a supply ramp
   at 0 V and averages its last 20 ms (``signoff sim benches/blocks/corners.toml op_check
   --corner CORNER``, extracted core). Sense, the bias currents and the microphone's current
   agree at every corner (sense within 0.21 µV, the currents within 2.3e-5 % and 8.3e-4 %).
   Out and ctl agree within 0.11 µV and 1.9 µV at tt, but the transient ends 0.22 mV and 35 µV
   below the operating point at ff_hot and 0.27 mV and 44 µV below it at ss_cold. That is not
   a slow settling that the operating point misses: run for 2 s at ss_cold, the transient
   moves out by 6 µV after 0.8 s, and Newton restarted from the operating point at
   ``reltol=1e-5`` and 1e-6 holds it to the digits that wrnodev writes (out 1.19881 V, ctl
   1.35366 V at ss_cold, 1.19822 V and 1.99024 V at ff_hot). The transient's own tolerance on
   the pA integrator node is the likelier cause, and 0.27 mV is under a tenth of a percent of
   every output DC limit.

Fast settle
-----------

One factor for the whole servo
   While fast is asserted, the OTA's tail, its input filter and the boost's pull devices all run
   about 16 times faster, so the servo keeps its loop shape and its phase margin, and f_L rises
   by about the same factor. The bias sets the factor. xmp_fast copies 1/58 of tail1 into ifast
   (1 nA, the size of iboost), and the OTA's fast mirror doubles it to about 26 times itail,
   against the normal tail of 1.6 times itail. Both lines first came from tail3, which restarts
   too slowly after power-down (The modes through the logic, below). The pair's g_m rises a little less than its current,
   because at 1.6 to 2.5 nA the 2/40 µm pair leaves weak inversion, so the filter runs slightly
   ahead of the loop.

The fast tail is steered
   The fast mirror runs all the time from its own line into a small diode, so opening the window
   charges no gate from a pA line. A steering pair sends the mirror's current into the tail node
   (fast high) or to vdd (fast low). With the window closed the dump leg holds steer about 1 V
   above the tail node, and the tail leg's gate, at vss, then sits about 0.5 V below the tail
   node, which is that leg's source. The servo bench reads the pair's tail 90 % of the way to its
   new value 12.7 to 15.0 µs after fast rises.

The filter's shunts
   Each 42 MΩ section gets a 2.8 MΩ rhigh shunt (a fifteenth of it) through a transmission gate,
   and the 84 MΩ divider gets two of the same units in series. Both poles then move up 16 times,
   and the divider keeps its ratio of two because every shunt is the same unit. Transmission
   gates are used because out sits at a rail in the recoveries that the window serves. With the
   window closed each shunt hangs from one end, so it adds no noise.

Charge and leakage on ctl
   Every switch that touches ctl is a 0.5/0.5 µm PMOS. An NMOS junction on ctl would add
   capacitance to vss (design review, case 1), and the switch's channel charge lands on ctl when
   the window closes. Both 30 µm fast pull devices sit behind their switches, and with the window
   closed a weak NMOS holds each idle pull node at vss, so each switch sits 1 V off. A first cut
   had xm_lo_fast's drain on ctl and its switch at the supply end. The leakage of that 30 µm
   drain junction moved the output DC by 1.6 mV at ff_hot and 30 µA (dc bench), and with a
   1/10 µm switch its channel charge lifted pull_up above vdd when the window closed, which
   xm_lo_fast passed into ctl (exit step 4.1 mV at ff_hot).

Newton's start from zero
   The first pass of the two-pass benches, from zero, is sensitive to small changes anywhere in
   the circuit. With the new bias line and the original OTA, the noise bench's first pass at tt
   and 15 µA (schematic) found no point from any of its three starts of ctl, and so did two
   schematic cases with 0.5/4 µm holds. With the 0.5/8 µm holds, 80 first passes (noise, psrr,
   loop, servo, psrr_paths, dc, aux_loop, aux_dc, aux_noise and aux_off at every corner and bias
   on the extracted core, and 17 schematic runs of the servo, noise, psrr, dc and fast_step
   benches) each found a point, two of them from the second start.

The open window's operating point
   A bench first opened the window by altering vfast_level before its operating point. Newton
   then started from the closed window's state and failed at tt. modes_off.spice now takes the
   window's level from fast_on, so that the two passes find the open window's point from zero.
   With the window open on the extracted core, Newton also failed at ss_cold and ff_hot at 15 µA.
   At ff_hot it circled about the point, moving the probe's branch current by about 0.6 pA each
   pass. The servo bench therefore sets abstol to 1 pA with the window open, under a thousandth
   of its tail. The servo bench's i_tail_pa is now the pair's current in the mode of the run,
   which in normal mode reads 1.6 times the diode current that it printed before.

The figures below are from ``signoff sim signoff/koksa.toml servo --schematic --at
imic=15u,30u`` with ``--at fast_on=1`` for the open window, and from ``signoff sim
benches/blocks/corners.toml fast_step --schematic --at imic=30u`` for the step. The step takes
15 µA of the microphone's 30 µA away, the window opens with it and stays open for 20 ms, and the
exit step is the largest move of out after the window closes.

=============================  ============  ============  ============
Figure                         ss_cold       tt            ff_hot
=============================  ============  ============  ============
Tail, normal and open (pA)     98.8, 1580    120.5, 1929   158.4, 2522
Servo margin, open (°)         74.1, 73.1    75.0, 73.9    76.8, 75.7
f_L, open (Hz)                 92.6, 98.1    116.6, 124.4  155.4, 167.5
Tail's 90 % time (µs)          14.8 to 15.0  14.0 to 14.2  12.7
Fast path into the tail,       0.005         0.008 to      0.027 to
closed (pA)                                  0.009         0.028
Leakage into ctl, closed (pA)  0.00002       0.0009        0.061
Recovery within 10 mV (ms)     16.2          12.5          9.2
Exit step (mV)                 +1.1          +1.1          +1.6
=============================  ============  ============  ============

Pairs of figures are at 15 and 30 µA. With the window closed, f_L, the servo's margin, the
noise and the supply rejection agree with the circuit before the fast window within 0.03 %,
0.03°, 0.001 µVrms and 0.03 dB at tt, and f_L within 0.03 % at ff_hot. The output DC moved by
0.11 mV at ff_hot and 30 µA, mostly through the power-down pull's leakage.

Power-down
----------

In power-down (pd at vdd from its level shifter) koksa_bias opens its reference loop and
pulls every gate line to the rail that turns its devices off, so the cancellation source and
the servo carry no current. koksa_aux opens R_sink's foot and holds sense just below vref
from vdd, carrying the microphone's current, so that the microphone's gate keeps the charge it
has in normal operation. The servo's own pull of ctl to vdd, xm_pd_ctl, lives in koksa_ota.

koksa_aux takes two ports more for this, which the top level and every bench that places the
block directly connect.

=====  =========  ==================================================
Port   Net        Use in koksa_aux
=====  =========  ==================================================
vref   vref       the level that the sense hold compares with
iop    iop        the op-amp's bias line, which the trickle sinks
=====  =========  ==================================================

=================  ===========  ==========================  ======================================
Device             Block        In power-down               Purpose
=================  ===========  ==========================  ======================================
xmp_pd_pgate       koksa_bias   pgate to vdd                opens the reference loop
xmn_pd_ngate       koksa_bias   ngate to vss                nbias follows through its filter
xmn_pd_cas         koksa_bias   cas_line to vss             cbias follows through its filter
xmp_pd_tail1       koksa_bias   tail1 to vdd                tail chain, iboost and ifast
xmn_pd_tail2       koksa_bias   tail2 to vss                servo tail chain, second stage
xmp_pd_tail3       koksa_bias   tail3 to vdd                turns off itail
xmp_pd_icas        koksa_bias   icas to vdd                 turns off the cancellation cascode
xmp_kick_pd        koksa_bias   open                        keeps xmp_kick off the lines at vss
xmn_kick_pd        koksa_bias   kick to vss                 kick is ready at the release
xmn_sink_foot      koksa_aux    open                        R_sink carries no current
xmp_hold_off       koksa_aux    open                        in normal mode, turns the hold off
hold group         koksa_aux    holds sense below vref      carries the microphone's current
trickle group      koksa_aux    sinks about 2 nA from iop   keeps the op-amp's output stage off
=================  ===========  ==========================  ======================================

The pulls on lines that carry nA are long and narrow, so in normal mode their leakage moves
itail by 0.011 % and iboost by 0.017 % at ff_hot (bias_dc, 98.829 to 98.818 pA and 1.1774 to
1.1772 nA), and leaves iop and icas unchanged to the five digits printed.

The sense hold
   xmp_hold (20/1 µm, two fingers) sources the microphone's current from vdd. Its gate line
   hold_gate is set by a diode at 1/400 of its size, whose current xmn_hold_sense draws from
   sense. xmn_hold_sense compares sense with vref through xmn_hold_level, a diode to vref fed
   by a 1/20 copy of the diode current and sized so that it runs at a tenth of the current
   density of xmn_hold_sense. Sense therefore settles n U_T ln 10 below vref, with no threshold
   between them, and reads 1.121 to 1.141 V over the three corners, 15 to 39 µA and vdd from
   2.6 to 3.0 V. The copy's 3.5 nA (at 30 µA) flows into vref, so the hold needs vref present in
   power-down. In normal mode xmp_hold_off ties hold_gate to vdd and the hold draws only its
   leakage. xmn_hold_start, gated by vref, lifts sense whenever it falls a threshold below
   vref, which removes the dead state that the hold otherwise has when it is powered up
   in power-down.

The op-amp's trickle
   A 1/40 copy of the hold's diode current is mirrored into iop, which biases the op-amp at
   about 1/550 of its normal current. Because sense sits below vref, the op-amp's tail goes to
   its mirror side, which pulls drain_p to about 6 mV and holds the output stage off. Its load
   current (about 45 nA) flows through Rf into the microphone, and the rest (about 16 nA at
   30 µA) is part of the power-down current.

The start-up switch
   xmp_kick's drain reaches nstack through xmp_kick_pd, which is open in power-down, and
   xmn_kick_pd holds kick at vss. xmp_kick is therefore already on when pd falls, and iop is
   back within 1 % about 0.1 ms after the release, whatever the length of the power-down. The
   hold stack alone is too slow for that. With xmn_kick_pd removed, a 5 ms power-down at
   ss_cold ended with kick at 2.50 V, and iop stayed at zero for the 54 ms that followed.

You run pd_current with ``signoff sim signoff/koksa.toml pd_current --schematic`` and the
others with ``signoff sim benches/blocks/corners.toml BENCH --schematic``, at the corner and
bias you name with ``--corner`` and ``--at imic=``.

=============  ============================================================================
Bench          What it prints
=============  ============================================================================
pd_current     i_pd_na, the vdd current less the microphone's, from a 3 ms transient on the
               operating point in power-down, with imic_pd_ua and sense_pd_v. It voids the
               run if the transient moves the current by more than 1 nA.
pd_ramp        the same current after a 1 ms supply ramp with pd held, against the operating
               point (ramp_gap_na)
pd_entry       the current 1, 10, 50 and 100 ms after pd rises from the running state
bias_wake      the bias with its loads, 1 s in power-down, then the time until iop and itail
               stay within 1 % of their final values (t_iop_ms, t_itail_ms)
bias_pd_pulse  the time until iop is back within 1 % after 5 ms of power-down from the
               running state
pd_wake        the whole macro from its operating point in power-down, the time until out
               stays within 10 mV of vref (t_wake_ms)
=============  ============================================================================

pd_current holds pd from DC through a driver cell of its own instead of altering modes_off's
vpd_level in the control block. The two-pass bench finds its state from the netlist alone, and
Newton failed at tt to reach power-down from the running state that the altered bench starts
from.

===========  ======  ==========  ============  ==============
Corner       imic    i_pd_na     sense_pd_v    imic_pd_ua
===========  ======  ==========  ============  ==============
tt           15 µA   10.08       1.1349        14.990
tt           30 µA   20.87       1.1330        29.990
ss_cold      15 µA   10.63       1.1409        14.991
ss_cold      30 µA   21.76       1.1388        29.991
ss_cold      39 µA   28.50       1.1376        38.994
ff_hot       15 µA   10.71       1.1249        14.991
ff_hot       30 µA   21.11       1.1232        30.019
ff_hot       39 µA   27.51       1.1223        39.144
===========  ======  ==========  ============  ==============

The power-up with pd held lands within 0.004 nA of these at every corner (pd_ramp, 30 µA).
After pd rises from the running state the current is 20.80 nA (tt), 21.68 nA (ss_cold) and
21.02 nA (ff_hot) 100 ms later (pd_entry, 30 µA). On the entry sense dips to 0.34 V at ss_cold
(0.52 V at ff_hot) for about 10 µs, until the hold has pulled hold_gate down from vdd, and it
is back within 1 mV of its held level 100 µs after pd rises at ss_cold. After that it moves by
less than 0.03 mV peak to peak. The microphone's gate follows the dip through Cgd and returns
with it, so its charge is kept.

After 1 s in power-down the bias restarts with iop within 1 % in 0.128 ms and itail in
7.2 ms at ss_cold (0.082 and 4.6 ms at tt, 0.040 and 1.9 ms at ff_hot). After a 5 ms
power-down from the running state iop is back within 1 % in 0.130 ms at ss_cold.

pd_wake at 30 µA, with the fast-settle window not yet in the servo, takes 294 ms at ss_cold,
248 ms at tt and 195 ms at ff_hot. On the release M_c is off (ctl at vdd), so out sits at its
upper rail and sense about 0.6 V below vref until the boost has pulled ctl down. At ss_cold ctl
reaches 1.2 V about 30 ms after the release, and sense is back at vref after about 100 ms. The
microphone ends within 1.2 % of its bias at ss_cold and tt, because the hold kept its gate's
charge. At ff_hot it ends at 33.4 µA, as it already draws 33.0 µA at the operating point in
power-down, where the bench JFET's gate sits at 80 mV behind its 10 GΩ.

The op-amp's output stage hangs on its Miller capacitor
   With iop pulled to vdd the op-amp had no current at all in power-down. Its operating point
   read 3 nA, but after a supply ramp with pd held, drain_p stayed at 0.54 V on the charge of
   the 13 pF Miller capacitor, and the output stage sank 2.2 µA from out through Rf (pd_ramp
   at tt, 60 ms after the ramp). At ff_hot, where sense was first held near dvdd (1.31 V,
   above vref), the operating point itself read 7.26 µA. Sense is now held below vref and
   the op-amp keeps a trickle, so drain_p is driven low.

The foot switch moved the supply rejection
   A 4/2 µm foot switch (about 1.7 kΩ) raised the 1 kHz rejection at tt from 64.05 to 66.91 dB.
   Its resistance follows vdd through its gate, which moves the sink's current. At 50/0.5 µm
   (about 35 Ω) the rejection reads 64.09 dB at tt, 63.96 dB at ff_hot and 63.09 dB at ss_cold
   (64.05, 63.91 and 63.07 dB before power-down went in). The high-frequency row moved by
   0.05 dB at most.

The modes through the logic
---------------------------

The function and window benches run koksa_ctrl through d_cosim with the clock only around the
window, and read fast and pd at the level shifters' outputs.

Every clock edge counted twice
   The bridges into the logic first switched at 0.3 and 0.7 times dvdd. An edge with a time
   point inside that band reached Icarus as 0, x and then 1, and 0 to x and x to 1 are each a
   rising edge, so a 640-clock window lasted 320 clocks in ngspice (window 9.86 ms, tt). The
   bridges now switch at half of dvdd with no band between. aux_gain and aux_ramp, whose 5 ns
   clock edges had met the band too, were run again at tt and hold their rows (0.020 dB and
   0.75 mV).

The clock set the run's cost
   A pulse clock puts four breakpoints in every period, and after each one the step starts again
   near 1 ns, so a window of 640 clocks took about 36 000 time points and 280 s of CPU (tt). A
   sine clock sets no breakpoints, but with 5 fF on the clock node the error control still held
   the step near 1 µs (250 s). The clock is now the crystal oscillator's sine on a node without
   capacitance, started and stopped as two sines that cancel after a whole number of periods,
   and the step is capped at a third of a period so that the bridge sees every edge. The same
   run took 96 s. The bench voids a run whose window does not close within two clocks of when
   the logic should close it.

A held pd input powered the macro down
   pd_pin first started at dvdd and fell at 1 µs, as the other inputs do. The logic then saw pd
   rise, and the macro sat in power-down from 1 µs until the second clock, which dragged ctl
   to vdd and put out at its rail before the step that the bench was to measure. The runs
   without power-down now hold pd_pin low from time 0. The logic's sleep is then unknown until
   its second clock, the bridge drives that as low, and the run voids if pd ever leaves vss.

The wake run starts in power-down
   The bridge gives the logic's outputs their low level at the operating point, so the logic
   alone cannot start the wake run in power-down. The bench holds the macro's pd from DC
   through an OR with the logic's pd and lets go at 2 µs, once sleep has risen. Its operating
   point therefore has sense on the hold and the microphone's gate at its relaxed DC charge.

The window at ss_cold
   With 640 clocks (19.5 ms) the window closed before the output had settled at ss_cold. The
   wake took 49.5 ms and more at 30 µA, and the cold start from the supply ramp 70 ms and more.
   At 850 clocks (25.9 ms) the wake took 23.6 ms. The boost then still waited about 4 ms after
   the release, because iboost and ifast came from tail3, a 0.4 nA line that had to charge
   about 1200 µm² of gate from vdd. Both now come from tail1 (1u/48u copies, 1 nA each), whose
   line restarts in tens of µs, and the wake at ss_cold and 30 µA takes 17.6 ms (``signoff sim
   signoff/koksa.toml window --corner ss_cold --at imic=30u --at wake=1``).

The cold microphone at ss_cold and 30 µA
   A microphone whose gate has not been charged draws about 39 µA at the 30 µA bias after the
   supply ramp (first review, case 6). At ss_cold M_c then needs ctl near 0.59 V. In the window
   the fast tail brings out within 10 mV of vref by 24 ms, but once the window closes the
   normal tail cannot hold ctl that low, and out drifts 12.7 mV away from its value at the
   window's end (``signoff sim signoff/koksa.toml function --corner ss_cold --at imic=30u``,
   cold start, 13.3 mV from vref after 70 ms). The window's length does not change that,
   because the error is the normal mode's own floor. The warm start at the same corner settles
   in 18.6 ms with a 1.1 mV exit step, and the cold start at 15 µA in 23.0 ms.

The level shifters stalled the first pass
   With the modes in, the first pass found no operating point in 10 runs of the first clean-clone
   sign-off run with them (S10: 7 dc samples, servo and aux_dc at ss_cold), from any of its
   three starts of ctl. Source stepping scales every independent source together, so dvdd fell
   below the threshold of the fast shifter's pull-down while vdd was still up, its latch flipped
   to the window's side, and the step stalled at that fold (ss_cold, 65 % of the sources). The
   first pass now holds dvdd in a behavioural source, which source stepping leaves whole. The
   10 first passes then converged, and 9 of the 10 benches ran from their states (the dc samples
   read 0.63 to 5.95 mV). The bench keeps its own dvdd source. Nodesets on the shifters' outputs
   or on out and mic converged one of eight such first passes, and more gmin or source steps
   none. A start at rshunt 1e11 converged all of them, but with out at its bottom rail, from
   where Newton could not raise the shunt.

Without a microphone the coarse shunt moves out too far
   aux_dc without a microphone, at ss_cold and 20 mV above vref, left out 223 mV low at
   rshunt 1e12, and Newton could neither raise the shunt from there nor start the bench, from
   any start of ctl. Started at 1e13 the first pass reaches the bench's own shunt at once, so the
   first pass now tries the next start of ctl and then 1e13 and 1e14 where the bench cannot leave
   a state. The same run then read 1.98 mV. The hold's idle comparison node and the trickle line
   are also pinned at vss in normal mode (xmn_hold_idle, xmn_trickle_idle), where only leakage
   held them.

Sine clocks for the code ramps
   aux_gain and aux_ramp clocked their bursts with 5 ns pulses, whose breakpoints took most of
   their time points. With the same bursts as sines that cancel after a whole number of periods,
   an aux_ramp run at tt took 94 to 99 s of CPU against 251 to 264 s, and aux_gain 67 s against
   187 s, with their figures within 0.1 mV and 0.001 dB (0.841 and 0.482 mV, 0.0198 dB). The
   model bench's 1 kHz tone now caps its step at 5 µs (200 points a period), which halves its
   time (102 to 50 s at tt) and moves its amplitude error from 0.00379 to 0.00378 dB.
