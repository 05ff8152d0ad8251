# KOKSA

KOKSA is a current-mode preamplifier for a JFET-buffered electret microphone, a hard macro in IHP SG13G2 for a 2.6 to 3.0 V supply and 0 to 70 °C. The microphone's drain sits on a sense node that a two-stage op-amp holds at the 1.2 V reference. The op-amp's feedback, 200 kΩ of rppd in parallel with 40 pF of cap_cmim, turns the microphone's signal current into the output voltage, so the gain from the buffer's source voltage is Rf/Rs = 20 dB up to a 20 kHz corner. A slow servo cancels the microphone's 15 to 30 µA of DC current with a source-degenerated PMOS current source, so the feedback resistor carries signal only and the output sits at the reference. Every bias line of a current source is filtered to the rail it refers to, and the servo's integrating capacitor returns to vdd, so the supply does not reach the output (Baker and Sarpeshkar, "A Low-Power High-PSRR Current-Mode Microphone Preamplifier", Sections III and IV).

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
```

## Results

Every figure below comes from run S3, the `signoff run signoff/koksa.toml` inside `.ci/run` on a clean clone of commit 06eb0de on 2026-12-24. The core (op-amp, feedback network, cancellation source) is simulated from its extraction, and the servo OTA and the bias from their schematics with estimated wire loads. The model rows come from the real-number model, whose parameters the same run took from block simulations at each corner and bias. The corners are tt (2.8 V, 27 °C), ss_cold (ss, 2.6 V, 0 °C, resistors and capacitors at wcs) and ff_hot (ff, 3.0 V, 70 °C, bcs), each at microphone bias 15 and 30 µA. The worst value over corners and biases is shown, with where it occurred. Every row of S3 is met and all three planted circuit faults are caught. Its verdict was SIGNOFF FAIL for one reason: signoff/pending still listed model_match, which the run met, and a pending row under which nothing fails is an error. That row was then removed, and run S4, the same `.ci/run` on a clean clone of commit a99900f, gave the same value for every row at every corner, bias and sample, and ends SIGNOFF PASS (wall time 1419 s). In both runs `signoff run signoff/koksa_core.toml` ends SIGNOFF PASS, with zero DRC errors, an LVS match and the core's phase margin met on the extraction. doc/datasheet.rst gives the typical figures and the main curves of S3.

| row | limit | worst | where | source | run |
|---|---|---|---|---|---|
| gain at 1 kHz, typical | 19 to 21 dB | 19.951 dB | tt, 30 µA | extracted core | S3 |
| gain at 1 kHz, every corner | 18 to 22 dB | 19.111 dB (up to 20.740 dB) | ff_hot, 30 µA | extracted core | S3 |
| output DC after start-up from 0 V | at most 100 mV | 3.84 mV (slowest settling 276 ms, ss_cold, 30 µA) | tt, 30 µA | extracted core | S3 |
| output DC, 30 mismatch samples | at most 100 mV | 8.21 mV | ss_cold, 15 µA, sample 20 | extracted core | S3 |
| THD at 300 mVrms, 1 kHz | at most 1 % | 0.00025 % | ss_cold, 30 µA | extracted core | S3 |
| output level of the THD row | at least 300 mVrms | 309.99 mVrms | ss_cold, 15 µA | extracted core | S3 |
| output noise, 100 Hz to 10 kHz | at most 30 µVrms | 24.4 µVrms | ff_hot, 30 µA | extracted core | S3 |
| supply attenuation at 1 kHz | at least 50 dB | 55.9 dB | ff_hot, 30 µA | extracted core | S3 |
| fast-loop phase margin | at least 50° | 69.3° | ff_hot, 15 µA | extracted core | S3 |
| servo low corner | at most 80 Hz | 9.8 Hz (5.9 Hz least) | ff_hot, 30 µA | extracted core | S3 |
| servo phase margin | at least 50° | 72.1° | ss_cold, 30 µA | extracted core | S3 |
| power less the microphone current | at most 200 µW | 103.2 µW | tt, 15 µA | extracted core | S3 |
| supply attenuation 2 to 25 MHz (stretch) | at least 40 dB | 56.1 dB | ss_cold, 15 µA | extracted core | S3 |
| dynamic range at 1 % THD over the noise (stretch) | at least 83 dB | 91.005 dB (up to 92.444 dB) | ff_hot, 30 µA | model | S3 |
| model's 1 kHz amplitude against the transistors' | at most 0.5 dB | 0.0067 dB | ss_cold, 15 µA | model against extracted core | S3 |
| output DC under a 10 kHz tone at 300 mVrms | at most 100 mV | 1.91 mV | ff_hot, 15 µA | extracted core | S3 |
| output DC under a 100 Hz tone at 300 mVrms | at most 50 mV | 3.82 mV | ff_hot, 15 µA | extracted core | S3 |
| output DC under a lopsided 100 Hz signal at 300 mVrms | at most 50 mV | 3.28 mV | ff_hot, 30 µA | extracted core | S3 |
| bias start-up from a 1 µs and a 10 ms ramp | at most 10 % | 0.00025 % | ff_hot | schematic (bias) | S3 |

The last four rows are the project's own. They guard the servo's input filter against loud treble, its linearity under loud and lopsided bass, and the bias's own start-up, which the specification's rows do not exercise. The crossings of the specification's ranges, start-up from slow ramps and brown-outs, output DC and THD against level, and mismatch beyond the DC row are recorded runs outside CI, quoted in Recorded runs.

## Use

You need the `signoff` command, which is installed on the project's machines and is the project's sign-off: only a run that ends in SIGNOFF PASS is signed off. You also need ngspice 45, Icarus Verilog (12 or 13), KLayout with its Python module, and the IHP SG13G2 kit under `$PDK_ROOT`.

Run the whole preamplifier at typical with the bench microphone, from a supply ramp, at both microphone biases:

    make typ

Draw the core and check it (DRC, LVS, extraction, and the project's own LU.b and wide-line spacing scripts):

    make layout

Run the tests, both sign-off configurations and the list of open items, as CI does:

    make check

`make check` runs `signoff run signoff/koksa_core.toml` (the drawn core, kind analog) and `signoff run signoff/koksa.toml` (the whole circuit, every row on the extracted core). Block benches and the crossings of the specification's ranges run through `signoff sim benches/blocks/corners.toml BENCH --corner CORNER`, a configuration kept outside signoff/ so that CI does not run it whole.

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
| `make mc` | 30 fixed-seed mismatch samples: the output DC at every corner, and supply rejection, phase margin, bass_dc and vowel_dc at ss_cold and ff_hot (`JOBS=` sets the cores) |
| `make crossings` | each block's shortest bench and the whole circuit's benches at the eight crossings of the ranges |
| `make restart` | the bias and the whole circuit from a 100 ms ramp and after a brown-out |
| `make levels` | output DC and THD against level at 100 Hz and 1 kHz, and the recovery from a burst 6 dB above each 1 % THD level (`BURST_LEVELS=`) |
| `make test` | the tests of the measurement and rule scripts |
| `make check` | the tests, the model's testbench, the operating-point guard check, both sign-off configurations, the rule scripts and the pending list |
| `make mic-check`, `make psrr-paths`, `make noise-contributors`, `make void-check` | the recorded runs of the design review |
| `make no-mic` | the whole circuit with only the pad on the mic node, at every corner |

The output of every recorded run is quoted with its command in Recorded runs.

The datasheet's plots are redrawn from a sign-off run's records with `python3 tools/plot_datasheet.py build/signoff/koksa`, which needs matplotlib. CI does not redraw them, so it does not install matplotlib.

## Layout

![koksa_core layout](doc/koksa_core_layout.png)

layout/koksa_core.py draws the core (op-amp, feedback network, cancellation source) from the kit's KLayout PCells, one at a time, with every route written out in the script. The core measures 492.2 × 317.1 µm (156,089 µm²). The op-amp's input pair is split into four quarters a side in common centroid with dummies, its NMOS mirror and the PMOS tail, load and cascode pairs are interdigitated, and Rf's four segments lie side by side. The sense and mic routes stay short and reach out only through Cf, ctl returns over a vdd shield, Cf's bottom plates sit on out and the gate-filter capacitors' bottom plates on vdd. The servo OTA and the bias are not drawn yet; their schematics are simulated with estimated wire loads.

## Ports

| port | kind | description |
|---|---|---|
| vdd | supply | 2.6 to 3.0 V |
| vss | ground | 0 V, substrate |
| vref | input | 1.2 V reference from the platform, drives gates only |
| mic | analog | sense node, connects to the microphone buffer's drain |
| out | output | vref plus the signal current times Rf, drives 100 pF |

## Files

| folder | contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit a block: koksa (top), koksa_core, koksa_opamp, koksa_cancel, koksa_ota, koksa_bias |
| layout/ | the core's layout script, its drawing helpers and the PNG plotter |
| benches/ | the sign-off benches, the two bench microphones, the model bench (model.py with its block decks in benches/model/), and benches/blocks/ with each block's own benches, corners.toml and the scripts of the recorded runs |
| model/ | the SystemVerilog real-number model koksa.sv, its self-checking testbench and the driver that the model bench runs |
| signoff/ | koksa.toml, koksa_core.toml, the locked limits, and pending |
| tools/ | the record measurements (gain, THD with drift, settling, noise contributors, THD against level, noise integration, dynamic range), the model's parameters and runs, the datasheet's plot script, the LU.b and wide-line spacing scripts, and the batch runner |
| tests/ | their tests, cases/ with the records they read and their generator, faults/ with the planted bugs |
| doc/ | datasheet.rst with its plots in doc/plots/ (generated by tools/plot_datasheet.py from run S3), design_review.rst, design_notes.rst, recorded_runs.rst, the layout PNG |

The gain-programmable auxiliary input is not built yet. signoff/pending lists it with every other open item, and CI prints that list.
