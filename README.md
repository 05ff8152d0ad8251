# KOKSA

KOKSA is a current-mode preamplifier for a JFET-buffered electret microphone, a hard macro in IHP SG13G2 for a 2.6 to 3.0 V supply and 0 to 70 °C. The microphone's drain sits on a sense node that a two-stage op-amp holds at the 1.2 V reference. The op-amp's feedback, 200 kΩ of rppd in parallel with 40 pF of cap_cmim, turns the microphone's signal current into the output voltage, so the gain from the buffer's source voltage is Rf/Rs = 20 dB up to a 20 kHz corner. A slow servo cancels the microphone's 15 to 30 µA of DC current with a source-degenerated PMOS current source, so the feedback resistor carries signal only and the output sits at the reference. Every bias line of a current source is filtered to the rail it refers to, and the servo's integrating capacitor returns to vdd, so the supply does not reach the output (Baker and Sarpeshkar, "A Low-Power High-PSRR Current-Mode Microphone Preamplifier", Sections III and IV).

An auxiliary voltage input is summed into the same virtual ground through a tapped rppd string, so its gain is a ratio of rppd and follows Rf over corners. The control logic koksa_ctrl, in the platform's 1.2 V domain, sets the gain from 0 to 18 dB in 3 dB steps, one step a millisecond, and closes each new tap before it opens the old one. The same logic opens a fast-settle window after reset, after power-down and on each rising edge of settle, in which the servo runs about 16 times faster, and powers the macro down on pd.

```
 vdd ──────┬───────────────────────────┬──────────────────────────────
           │ C_int 100 pF              │
           │                     koksa_cancel
 vref ──┐  │ ctl                 R_deg 18 kΩ ─ M_c ─ M_cas
        ├─ koksa_ota ──────────── gate of M_c  │ cancels I_mic
 out ───┘  120 pA servo, divider of two and    │
           30 to 54 Hz low-pass at its input,  │
           boost on lost regulation at sense   ▼
 mic (JFET drain) ─────────────── sense ───────┴──┬── Rf ∥ Cf ──┐
                                                  │             │
                                    vref ── (+) koksa_opamp (−) ┘
                                                   └─────────────── out ── 100 pF
 koksa_bias: beta multiplier with start-up, 1 µA sinks to the op-amp and the cascode bias,
             75 pA and 1 nA PTAT lines to the servo

 aux ── R1 ─┬─ R2 ─┬─ ... ─ R7 ─┐      koksa_aux: rppd taps, 18 dB at tap 1 ... 0 dB at tap 7
            S1     S2           S7     HV NMOS switches to sense, gates from level shifters
 sense ─────┴──────┴────────────┘
 sense ── R_sink, 800 kΩ of rhigh to vss
 aux_gain[2:0], settle, pd, clk, rst_n ── koksa_ctrl ── tap_on[6:0], fast, sleep ── level shifters
```

## Results

Every figure below comes from run S12, the `signoff run signoff/koksa.toml` inside `.ci/run` on a clean clone of commit e6705e4 on 2026-12-25, with an empty HOME and nothing else running, unless its row says otherwise. The core (op-amp, feedback network, cancellation source) is simulated from its extraction, and the servo OTA, the bias and the auxiliary input from their schematics with estimated wire loads. The model rows come from the real-number model, whose parameters the same run took from block simulations at each corner and bias. The corners are tt (2.8 V, 27 °C, dvdd 1.2 V), ss_cold (ss, 2.6 V, 0 °C, resistors and capacitors at wcs, dvdd 1.08 V) and ff_hot (ff, 3.0 V, 70 °C, bcs, dvdd 1.32 V), each at microphone bias 15 and 30 µA where the row says so. The worst value over corners and biases is shown, with where it occurred.

S12 met every row but two and caught all five planted faults of the whole circuit (the C_int, servo-filter, C_int-at-a-tenth and fast-leg circuit faults and the break-before-make logic fault), and `signoff run signoff/koksa.toml` ended SIGNOFF OPEN: the two rows it missed are on the pending list. Both miss in one case, the start-up at ss_cold and 30 µA with a microphone whose gate is discharged (fast_startup and fast_exit below). `signoff run signoff/koksa_core.toml` ended SIGNOFF PASS, with zero DRC errors, an LVS match, the core's phase margin met on the extraction and its layout fault caught. No run of S12 took its operating point from a transient. The whole `.ci/run` took 1776 s on 8 cores, within the 30 minutes that CI aims at. Run S9, a clean-clone CI run of commit 2120adf before the modes, took 1333 s and ended SIGNOFF PASS on both configurations. Run S16, `.ci/run` on a clean clone of commit 5baf30d (S12's circuits and benches, with the documents changed since) and an empty HOME, printed the same figure for every row, caught the same five faults and ended as S12 did on both configurations, but took 3273 s, over the 30 minutes: every run of it used about twice the CPU that S12's took (19145 s in all against 9858 s). ngspice on that machine runs two OpenMP threads a simulation unless num_threads is set, and the whole-circuit decks do not set it, so the parallel runs share the cores two threads each (eight runs of a short PSP transient took 169 s side by side at the default and 16 s at one thread each, a check made outside the project). Recorded runs lists the longest runs, and doc/datasheet.rst gives the typical figures.

| row | limit | worst | where | source | run |
|---|---|---|---|---|---|
| gain at 1 kHz, typical | 19 to 21 dB | 19.951 dB | tt, 30 µA | extracted core | S12 |
| gain at 1 kHz, every corner | 18 to 22 dB | 19.111 dB (up to 20.74 dB) | ff_hot, 30 µA | extracted core | S12 |
| output DC after start-up from 0 V, with the window | at most 100 mV | 12.6 mV (slowest into 100 mV 21.9 ms) | ss_cold, 30 µA, cold microphone | extracted core, logic in Icarus | S12 |
| output DC, 30 mismatch samples | at most 100 mV | 9.02 mV | ss_cold, 30 µA, sample 28 | extracted core | S12 |
| THD at 300 mVrms, 1 kHz | at most 1 % | 0.00029 % | ss_cold, 30 µA | extracted core | S12 |
| output level of the THD row | at least 300 mVrms | 309.97 mVrms | ss_cold, 15 µA | extracted core | S12 |
| output noise, 100 Hz to 10 kHz | at most 30 µVrms | 25.3 µVrms (R_sink's share 3.8 µVrms there) | ff_hot, 30 µA | extracted core | S12 |
| supply attenuation at 1 kHz | at least 50 dB | 55.8 dB | ff_hot, 30 µA | extracted core | S12 |
| fast-loop phase margin | at least 50° | 70.1° | ff_hot, 15 µA | extracted core | S12 |
| servo low corner | at most 80 Hz | 9.8 Hz (5.9 Hz least) | ff_hot, 30 µA | extracted core | S12 |
| servo phase margin | at least 50° | 72.1° | ss_cold, 30 µA | extracted core | S12 |
| power less the microphone current | at most 200 µW | 107.4 µW | tt, 15 µA | extracted core | S12 |
| supply attenuation 2 to 25 MHz (stretch) | at least 40 dB | 56.0 dB | ss_cold, 15 µA | extracted core | S12 |
| dynamic range at 1 % THD over the noise (stretch) | at least 83 dB | 90.688 dB (up to 92.23 dB) | ff_hot, 30 µA | model | S12 |
| model's 1 kHz amplitude against the transistors' | at most 0.5 dB | 0.0067 dB | ss_cold, 15 µA | model against extracted core | S12 |
| control logic's testbench around the model, failed checks | 0 | 0 | Icarus | logic | S12 |
| control logic's outputs unknown after reset | 0 | 0 | Icarus | logic | S12 |
| routed DRC violations of koksa_ctrl | 0 | 0 | stock flow | routed logic | S12 |
| worst slack at the slow corner, 5 % derate | at least 0 ns | 0.376 ns (hold) | stock flow | routed logic | S12 |
| worst slack at the fast corner, 5 % derate | at least 0 ns | 0.129 ns (hold) | stock flow | routed logic | S12 |
| servo phase margin with the fast window open | at least 60° | 71.4° (f_L 101 to 174 Hz) | ss_cold, 30 µA | extracted core | S12 |
| time from the supply ramp until out stays within 10 mV, cold and warm microphone | at most 30 ms | missed: 70 ms, the record's length (18.6 ms with the rest) | ss_cold, 30 µA, cold microphone | extracted core, logic in Icarus | S12 |
| time until out is back within 10 mV after a 15 µA step, settle pulsed | at most 30 ms | 15.6 ms | ss_cold, 15 µA | extracted core, logic in Icarus | S12 |
| step of the output's mean when the window ends after start-up | at most 5 mV | missed: 12.7 mV (3.9 mV with the rest) | ss_cold, 30 µA, cold microphone | extracted core, logic in Icarus | S12 |
| supply current in power-down less the microphone's | at most 100 nA | 21.8 nA | ss_cold, 30 µA | extracted core | S12 |
| time from pd released until out stays within 10 mV, relaxed gate | at most 30 ms | 17.6 ms | ss_cold, 30 µA | extracted core, logic in Icarus | S12 |
| output DC under a 10 kHz tone at 300 mVrms | at most 100 mV | 1.86 mV | ff_hot, 15 µA | extracted core | S12 |
| output DC under a 100 Hz tone at 300 mVrms | at most 50 mV | 3.78 mV | ff_hot, 15 µA | extracted core | S12 |
| output DC under a lopsided 100 Hz signal at 300 mVrms | at most 50 mV | 3.20 mV | ff_hot, 30 µA | extracted core | S12 |
| bias start-up from a 1 µs and a 10 ms ramp | at most 10 % | 0.0004 % | ff_hot | schematic (bias) | S12 |
| aux gain at 1 kHz, codes 1 to 7, error from 3(k − 1) dB | at most 0.5 dB | 0.070 dB | ss_cold, 30 µA | extracted core, logic in Icarus | S12 |
| aux output noise at code 7, with and without the microphone | at most 85 µVrms | 48.5 µVrms (41.8 µVrms without, ff_hot) | ff_hot, 30 µA | extracted core | S12 |
| aux output noise at every code, with the microphone | at most 85 µVrms | 48.5 µVrms | ff_hot, code 7 | extracted core | S12 |
| aux THD at 300 mVrms out, codes 1 and 7 | at most 1 % | 0.0033 % | ss_cold, code 7 | extracted core | S12 |
| aux output DC at code 7, aux at vref ± 20 mV | at most 100 mV | 2.44 mV | ff_hot, +20 mV, no microphone | extracted core | S12 |
| fast-loop phase margin at code 7 | at least 50° | 79.8° | ff_hot, no microphone | extracted core | S12 |
| step of the output's mean while the code ramps 0 to 7 and back | at most 5 mV | 1.28 mV | ff_hot, with the tone | extracted core, logic in Icarus | S12 |
| aux to out at code 0 against code 1, 1 kHz | at least 80 dB | 176.3 dB | ss_cold | extracted core | S12 |

The six rows of the fast window and power-down, from the servo's margin with the window open to the wake from pd, are the project's own too, judged at every corner and both biases. The rows from the output DC under a 10 kHz tone down to the aux rows are the project's own, beside the locked rows of the specification and its logic. They guard the servo's input filter against loud treble, its linearity under loud and lopsided bass, the bias's own start-up and the auxiliary input, which the specification's rows do not exercise. The aux rows are each judged at every corner, with the microphone at the bias that each row names (30 µA, and 15 µA for aux_dc). The crossings of the specification's ranges, start-up from slow ramps and brown-outs, output DC and THD against level, and mismatch beyond the DC row are recorded runs outside CI, quoted in Recorded runs; they were made before the auxiliary input was fitted.

## Auxiliary input

The auxiliary input is a voltage input that is summed at the sense node. Code k closes tap 8 − k of the string, whose resistance to aux is R_aux = Rf·10^(−3(k−1)/20), so the output adds −(aux − vref)·Rf/R_aux. The switches sit on the virtual-ground side, with vref on both terminals, so their on-resistance does not move with the signal. Each tap's segment is the nominal R_aux less the switch's 352 Ω at tt. R_sink, 800 kΩ of rhigh from sense to vss, keeps about 1.5 µA in the cancellation source, so the servo also cancels the DC current of an aux offset of either sign and stays linear without a microphone.

The code table gives each code's gain from aux to out at 1 kHz, stepped by koksa_ctrl in Icarus (aux_gain), and its output noise from 100 Hz to 10 kHz with the linear microphone at 30 µA and aux at vref through 0 Ω (aux_noise), both at tt, ss_cold and ff_hot on the extracted core in run S5, whose circuit was the same as S8's. The dynamic range divides the transistors' least 1 % THD level, 867 mVrms from the model bench of the same run, by the worst noise. The gain's sign is inverting.

| code | tap | R_aux, nominal | gain, tt | gain over corners | noise at 30 µA, worst | dynamic range, least |
|---|---|---|---|---|---|---|
| 1 | 7 | 200.0 kΩ | -0.01 dB | -0.02 to -0.01 dB | 27.5 µVrms (ff_hot) | 90.0 dB |
| 2 | 6 | 141.6 kΩ | 2.99 dB | 2.98 to 2.99 dB | 28.5 µVrms (ff_hot) | 89.7 dB |
| 3 | 5 | 100.2 kΩ | 5.99 dB | 5.97 to 5.99 dB | 30.0 µVrms (ff_hot) | 89.2 dB |
| 4 | 4 | 71.0 kΩ | 8.98 dB | 8.97 to 8.99 dB | 32.3 µVrms (ff_hot) | 88.6 dB |
| 5 | 3 | 50.2 kΩ | 11.99 dB | 11.96 to 11.99 dB | 35.7 µVrms (ff_hot) | 87.7 dB |
| 6 | 2 | 35.6 kΩ | 14.98 dB | 14.95 to 14.99 dB | 40.8 µVrms (ff_hot) | 86.5 dB |
| 7 | 1 | 25.2 kΩ | 17.98 dB | 17.93 to 17.99 dB | 48.5 µVrms (ff_hot) | 85.0 dB |

You must hold aux's DC within 20 mV of vref. The servo takes the offset's current back at its low corner, but each code change first steps the output by the new gain times the offset. With aux 20 mV above vref and no microphone, a ramp from code 0 to 7 moves the output's mean by 152.6 mV, and it is back within 10 mV 115 ms after the ramp began (Recorded runs, Offset on aux without a microphone, schematic). With aux at vref the ramp moves the mean by at most the aux_ramp row's figure above.

koksa_ctrl (rtl/koksa_ctrl.sv) samples aux_gain through a two-flop synchroniser a bit, accepts a code when two consecutive samples agree, and steps one tap every 32 clocks (0.98 ms at 32.768 kHz) toward it, so a change from 0 to 18 dB takes seven steps. Each step closes the new tap one clock before it opens the old one, and from code 0 tap 7 closes first. tap_on comes straight from flip-flops. rst_n asserts asynchronously, releases through a two-flop synchroniser, and opens every tap. The stock OpenROAD flow routes it for ihp-sg13g2 (`make flow`) with clk at 10 MHz and the slow and fast corners derated by 5 %.

## Fast settle and power-down

koksa_ctrl opens a fast-settle window of 850 clocks (25.9 ms at 32.768 kHz) on the third clock after reset is released, after pd is released and after each rising edge of settle, and a settle edge inside a window starts it again. In the window the servo's tail is about 16 times larger, its input filter runs 16 times faster with its divider of two kept, and the boost's pull devices are 15 times stronger, so f_L rises to 101 to 174 Hz with at least 71° of phase margin. The fast tail comes from its own 1 nA line into a small diode and is steered into the pair's tail or to vdd, so with the window closed it leaks under 0.03 pA into the tail. Every row of the specification is judged with the window closed and pd low.

pd powers the macro down at once and is released on the second clock. The bias opens its reference loop and holds every gate line at its off rail, ctl goes to vdd, R_sink's foot opens, and a pd-only hold sources the microphone's current from vdd with sense 60 to 80 mV below vref, so the microphone's gate keeps its charge. The kick of the bias's start-up path waits behind a switch, so the bias restarts at once when pd falls, and the window then brings the output back.

| event | logic | output within 10 mV of vref, worst (run S12) |
|---|---|---|
| supply ramp, reset released at 1.2 ms | window from the third clock after reset | 18.6 ms, but 70 ms or more for a discharged microphone at ss_cold and 30 µA |
| 15 µA step in the microphone's current, settle pulsed at the step | window restarts from the settle edge | 15.6 ms |
| pd released after a power-down from the relaxed gate | sleep falls on the second clock, window on the third | 17.6 ms |

Without a microphone, and for a settle edge under a loud tone, the output takes longer (Recorded runs, Fast settle and power-down). You should pulse settle while the microphone is quiet.

## Use

You need the `signoff` command, which is installed on the project's machines and is the project's sign-off: only a run that ends in SIGNOFF PASS is signed off. You also need ngspice 45 with its Icarus co-simulation library (d_cosim), Icarus Verilog (12 or 13), KLayout with its Python module, Yosys, OpenROAD, the IHP SG13G2 kit under `$PDK_ROOT`, and OpenROAD-flow-scripts under `$FLOW_HOME`.

Run the whole preamplifier at typical with the bench microphone, from a supply ramp, at both microphone biases:

    make typ

Draw the core and check it (DRC, LVS, extraction, and the project's own LU.b and wide-line spacing scripts):

    make layout

Run the tests, both sign-off configurations and the list of open items, as CI does:

    make check

`make check` runs `signoff run signoff/koksa_core.toml` (the drawn core, kind analog), `signoff run signoff/koksa.toml` (the whole circuit, every row on the extracted core, with the control logic's testbench and its flow) and the operating-point and wrong-tap guard checks side by side. Every bench that starts from an operating point runs through benches/two_pass.py, which finds the state in a first pass and starts the bench from every node of it, so that Newton reaches the operating point without a transient fallback. Every target that simulates the whole circuit or the core draws the core's GDS first when it is missing. Block benches and the crossings of the specification's ranges run through `signoff sim benches/blocks/corners.toml BENCH --corner CORNER`, a configuration kept outside signoff/ so that CI does not run it whole.

| target | what it runs |
|---|---|
| `make typ` | the function bench at tt, 15 and 30 µA |
| `make corners` | the function bench at tt, ss_cold and ff_hot |
| `make gds` | draws the core into build/layout/koksa_core.gds |
| `make layout` | `make gds`, then `make drc lvs pex` |
| `make drc` | KLayout DRC of the core through signoff, then tools/check_lu_b.py and tools/check_wide_spacing.py |
| `make lvs`, `make pex` | LVS and the capacitance extraction of the core through signoff |
| `make layout-png` | redraws doc/koksa_core_layout.png |
| `make model` | builds the real-number model and runs its self-checking testbench in Icarus Verilog |
| `make ctrl` | koksa_ctrl around the real-number model in Icarus Verilog, with its reset test; prints failures and reset_unknown |
| `make flow` | koksa_ctrl through the stock OpenROAD flow, routed GDS in build/flow/; prints routed DRC violations and the worst slack at the slow and fast corners |
| `make mc` | 30 fixed-seed mismatch samples: the output DC at every corner, and supply rejection, phase margin, bass_dc and vowel_dc at ss_cold and ff_hot (`JOBS=` sets the cores) |
| `make crossings` | each block's shortest bench and the whole circuit's benches at the eight crossings of the ranges |
| `make restart` | the bias and the whole circuit from a 100 ms ramp and after a brown-out |
| `make levels` | output DC and THD against level at 100 Hz and 1 kHz, and the recovery from a burst 6 dB above each 1 % THD level (`BURST_LEVELS=`) |
| `make test` | the tests of the measurement and rule scripts |
| `make run-cost` | the ten longest runs of the last `signoff run signoff/koksa.toml` with their CPU time, and its count of transient operating points |
| `make check` | the tests, the model's testbench, the operating-point and wrong-tap guard checks, both sign-off configurations, the rule scripts and the pending list |
| `make mic-check`, `make psrr-paths`, `make noise-contributors`, `make void-check`, `make wrong-tap-check` | the recorded runs of the design review |
| `make no-mic` | the whole circuit with only the pad on the mic node, at every corner |
| `make modes` | the recorded runs of the modes: the restart after 1 s of power-down at ss_cold, the wake without a microphone, a settle edge under a loud tone, and the start-up without the window at every corner |

The output of every recorded run is quoted with its command in Recorded runs.

The datasheet's plots are redrawn from a sign-off run's records with `python3 tools/plot_datasheet.py --modes build/runs/modes build/signoff/koksa`, which needs matplotlib and the runs of `make modes` for the start-up without the window. CI does not redraw them, so it does not install matplotlib.

## Layout

![koksa_core layout](doc/koksa_core_layout.png)

layout/koksa_core.py draws the core (op-amp, feedback network, cancellation source) from the kit's KLayout PCells, one at a time, with every route written out in the script. The core measures 492.2 × 317.1 µm (156,089 µm²). The op-amp's input pair is split into four quarters a side in common centroid with dummies, its NMOS mirror and the PMOS tail, load and cascode pairs are interdigitated, and Rf's four segments lie side by side. The sense and mic routes stay short and reach out only through Cf, ctl returns over a vdd shield, Cf's bottom plates sit on out and the gate-filter capacitors' bottom plates on vdd. The servo OTA, the bias and the auxiliary input are not drawn yet; their schematics are simulated with estimated wire loads.

## Ports

| port | kind | description |
|---|---|---|
| vdd | supply | 2.6 to 3.0 V |
| vss | ground | 0 V, substrate |
| vref | input | 1.2 V reference from the platform, drives gates only |
| mic | analog | sense node, connects to the microphone buffer's drain |
| out | output | vref plus the signal current times Rf, drives 100 pF |
| aux | analog input | auxiliary voltage, DC within 20 mV of vref, AC up to the output's 1 % THD level over the gain |
| dvdd | supply | 1.2 V ±10 %, the logic's supply and the level shifters' input side |
| clk | input, dvdd | 32.768 kHz from the platform's always-on oscillator |
| rst_n | input, dvdd | reset, active low, asserted at power-up |
| aux_gain[2:0] | input, dvdd | 0 turns the auxiliary input off, 1 to 7 give 0 to 18 dB in 3 dB steps, asynchronous to clk |
| settle | input, dvdd | a rising edge opens the fast-settle window, asynchronous to clk |
| pd | input, dvdd | power-down, active high, asserted at once and released on the second clock |

The analog top level ip/koksa.spice takes the seven tap controls tap1 to tap7 (koksa_ctrl's tap_on[0] to tap_on[6]) and koksa_ctrl's fast and sleep outputs (its ports fast and pd) in place of clk, rst_n, aux_gain, settle and pd, because the logic runs in Icarus beside ngspice.

## Files

| folder | contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit a block: koksa (top), koksa_core, koksa_opamp, koksa_cancel, koksa_ota, koksa_bias, koksa_aux, koksa_shifter |
| rtl/ | koksa_ctrl.sv, the control logic |
| flow/ | the stock OpenROAD flow's configuration for koksa_ctrl, its SDC and run.sh |
| layout/ | the core's layout script, its drawing helpers and the PNG plotter |
| benches/ | the sign-off benches with their two-pass runner (two_pass.py), the two bench microphones, the logic's driver cells and its d_cosim wrapper, the function bench's runner (function.py), the window bench, the mode drivers and the mode guard, the model bench (model.py with its block decks in benches/model/), and benches/blocks/ with each block's own benches, corners.toml and the scripts of the recorded runs |
| model/ | the SystemVerilog real-number model koksa.sv with its auxiliary input, its self-checking testbench, the driver that the model bench runs, and koksa_ctrl_tb.sv, the control logic's testbench around the model |
| signoff/ | koksa.toml, koksa_core.toml, the locked limits, and pending |
| tools/ | the record measurements (gain, THD with drift, settling, noise contributors, THD against level, noise integration, dynamic range), the model's parameters and runs, the datasheet's plot script, the LU.b and wide-line spacing scripts, the batch runner, and run_cost.py, which lists a sign-off run's longest runs and its transient operating points |
| tests/ | their tests, cases/ with the records they read and their generator, faults/ with the planted bugs |
| doc/ | datasheet.rst with its plots in doc/plots/ (generated by tools/plot_datasheet.py, the start-up plots from run S12 and `make modes`, the others from run S3), design_review.rst, design_notes.rst, recorded_runs.rst, the layout PNG |

signoff/pending lists every open item, and CI prints that list.
