KOKSA datasheet
===============

KOKSA is a current-mode preamplifier for a JFET-buffered electret microphone, a hard macro in
IHP SG13G2 for a 2.6 to 3.0 V supply and 0 to 70 °C. You connect the microphone buffer's drain
to the mic pad, which KOKSA holds at the 1.2 V reference. A two-stage op-amp turns the
buffer's signal current into the output through 200 kΩ in parallel with 40 pF, so the gain
from the buffer's source voltage is Rf/Rs, 20 dB with the bench microphone's 20 kΩ source
resistor, up to a corner near 20 kHz. A slow servo cancels the buffer's 15 to 30 µA of DC
current with a PMOS current source, so the output sits at the reference and the feedback
resistor carries signal only. The servo sets the low corner, 6 to 10 Hz. Because the
buffer's source voltage is not amplified directly, its poor supply rejection does not reach
the output (Baker and Sarpeshkar, "A Low-Power High-PSRR Current-Mode Microphone
Preamplifier", Sections III and IV).

An auxiliary voltage input is summed into the same sense node through a tapped rppd string.
The control logic koksa_ctrl, on the platform's 1.2 V supply, sets its gain from 0 to 18 dB in
3 dB steps and moves one step a millisecond, closing each new tap before it opens the old one.
The same logic opens a fast-settle window after reset, after power-down and on each rising edge
of settle, in which the servo runs about 16 times faster, and powers the macro down on pd.

Block diagram
-------------

::

    vdd ──────┬───────────────────────────┬──────────────────────────────
              │ C_int 100 pF              │
              │                     koksa_cancel
    vref ──┐  │ ctl                 R_deg 18 kΩ ─ M_c ─ M_cas
           ├─ koksa_ota ──────────── gate of M_c  │ cancels I_mic
    out ───┘  servo, 6 to 10 Hz,                  │
              boost on lost regulation at sense   ▼
    mic (JFET drain) ─────────────── sense ───────┴──┬── Rf ∥ Cf ──┐
                                                     │             │
                                       vref ── (+) koksa_opamp (−) ┘
                                                      └─────────────── out ── 100 pF
    koksa_bias: beta multiplier with start-up, filtered bias lines to the op-amp and the servo

    aux ── R1 ─┬─ R2 ─┬─ ... ─ R7 ─┐      koksa_aux: rppd taps, 18 dB at tap 1 ... 0 dB at tap 7
               S1     S2           S7     HV NMOS switches to sense, gates from level shifters
    sense ─────┴──────┴────────────┘
    sense ── R_sink, 800 kΩ of rhigh to vss
    aux_gain[2:0], settle, pd, clk, rst_n ── koksa_ctrl ── tap_on[6:0], fast, sleep ── level shifters

The drawn core holds the op-amp, its feedback network and the cancellation source (492.2 ×
317.1 µm). The servo OTA, the bias and the auxiliary input are schematics with estimated wire
loads, and koksa_ctrl is routed by the stock OpenROAD flow.

Ports
-----

=============  ============  =========================================================
Port           Kind          Description
=============  ============  =========================================================
vdd            supply        2.6 to 3.0 V
vss            ground        0 V, substrate
vref           input         1.2 V reference from the platform, drives gates only
mic            analog        sense node, connects to the microphone buffer's drain
out            output        vref plus the signal current times Rf, drives 100 pF
aux            analog input  auxiliary voltage, DC within 20 mV of vref
dvdd           supply        1.2 V ±10 %, the logic and the level shifters' inputs
clk            input, dvdd   32.768 kHz, clocks koksa_ctrl
rst_n          input, dvdd   reset, active low, asynchronous, opens every tap
aux_gain[2:0]  input, dvdd   0 turns aux off, 1 to 7 give 0 to 18 dB, asynchronous
settle         input, dvdd   a rising edge opens the fast-settle window, asynchronous
pd             input, dvdd   power-down, active high, asserted at once, released on clk
=============  ============  =========================================================

Operating conditions
--------------------

=========================  =====================================================
Condition                  Range
=========================  =====================================================
Supply vdd                 2.6 to 3.0 V
Temperature                0 to 70 °C
Reference vref             1.2 V, characterised through a 1 kΩ source
Microphone bias current    15 to 30 µA DC into the mic pad
Microphone drain voltage   held at vref by the fast loop
Microphone source          JFET buffer with a 20 kΩ source resistor (gain Rf/Rs)
Load on out                100 pF
Logic supply dvdd          1.08 to 1.32 V (1.08 V at ss_cold, 1.32 V at ff_hot)
Auxiliary source           DC within 20 mV of vref
=========================  =====================================================

Only vref = 1.2 V was simulated. Every figure below holds at the corners tt (2.8 V, 27 °C),
ss_cold (slow transistors, 2.6 V, 0 °C, resistors and capacitors at their high extreme) and
ff_hot (fast transistors, 3.0 V, 70 °C, low extreme), at 15 and 30 µA.

Electrical characteristics
--------------------------

The figures come from sign-off run S5, ``signoff run signoff/koksa.toml`` within ``.ci/run``
on a clean clone of commit cca956f. Transistor figures simulate the extracted core with the
schematics of the servo OTA, the bias and the auxiliary input, every tap held open through the
logic's driver cell. Model figures come from the real-number model, whose parameters the same
run took from block simulations at each corner and bias. Typical is tt at 30 µA. The range
spans every corner and both biases.

=========================================  ===========  =====================  ==============  ==========
Parameter                                  Typical      Range                  Limit           Source
=========================================  ===========  =====================  ==============  ==========
Gain at 1 kHz from the source voltage      19.95 dB     19.11 to 20.74 dB      18 to 22 dB     extracted
Low corner (-3 dB)                         7.66 Hz      5.92 to 9.84 Hz        at most 80 Hz   extracted
Upper corner (-3 dB, fast loop)            21.0 kHz     17.2 to 26.5 kHz                       extracted
THD at 1 kHz, 310 mVrms out                0.00016 %    at most 0.00028 %      at most 1 %     extracted
Output level at 1 % THD, 1 kHz             868 mVrms    867.0 to 868.6 mVrms                   extracted
Output noise, 100 Hz to 10 kHz             23.8 µVrms   21.2 to 25.3 µVrms     at most 30 µV   extracted
Dynamic range at 1 % THD                   91.2 dB      90.7 to 92.2 dB        at least 83 dB  model
Supply attenuation at 1 kHz                56.3 dB      55.8 to 57.4 dB        at least 50 dB  extracted
Supply attenuation, 2 to 25 MHz (least)    56.8 dB      56.1 to 57.3 dB        at least 40 dB  extracted
Fast-loop phase margin                     72.2°        70.1 to 73.4°          at least 50°    extracted
Servo phase margin                         73.0°        72.1 to 76.0°          at least 50°    extracted
Output DC error, 30 mismatch samples       7.0 mV       at most 7.1 mV         at most 100 mV  extracted
Output DC error after start-up from 0 V    3.8 mV       0.5 to 4.5 mV          at most 100 mV  extracted
Settling into 100 mV after start-up        233 ms       180 to 283 ms                          extracted
Power less the microphone current (tt)     107.4 µW     107.4 µW               at most 200 µW  extracted
Model against transistors, 1 kHz           0.004 dB     at most 0.007 dB       at most 0.5 dB  model
=========================================  ===========  =====================  ==============  ==========

The output level at 1 % THD is read by the model bench on the transistors' stair of tones, and
the upper corner on the fast loop's transimpedance. The typical DC error with mismatch is the
worst of the 30 samples at tt and 30 µA. Under a 300 mVrms tone at 100 Hz, at 10 kHz or with a
lopsided 100 Hz signal, the output DC stays within 3.9 mV of the reference (run S5).

THD is given at 1 kHz, where the specification sets its limit, and it rises below 100 Hz. The
servo sees the output through its 30 to 54 Hz input filter and its divider of two, so near the
low corner a loud tone drives its subthreshold OTA past its linear range, and its share of the
response distorts. At 20 Hz a 300 mVrms output exceeds 1 % THD. At 100 Hz THD stays at
most 0.19 % up to 0.8 Vrms out (ff_hot, 30 µA; Recorded runs, Output DC and THD against level,
extracted core before the auxiliary input was fitted); the project's level runs go no lower
than 100 Hz.

R_sink adds 2.7 to 3.9 µVrms to the output noise, of which its 1/f part is 1.8 µVrms at ff_hot
and 30 µA (the noise bench's share lines, run S5).

Auxiliary input
---------------

Code k closes tap 8 − k of the string, so the output adds −(aux − vref)·Rf/R_aux with
R_aux = Rf·10^(−3(k−1)/20). The gain is a ratio of rppd and holds over corners. Gain is stepped
by koksa_ctrl in Icarus, noise is taken with the linear microphone at 30 µA and aux at vref
through 0 Ω, and the dynamic range divides the least 1 % THD level (867 mVrms) by the worst
noise (extracted core, run S5).

====  ===  ===============  ==========  ===================  ========================  ===============
Code  Tap  R_aux, nominal   Gain, tt    Gain over corners    Noise at 30 µA, worst     Dynamic range
====  ===  ===============  ==========  ===================  ========================  ===============
1     7    200.0 kΩ         -0.01 dB    -0.02 to -0.01 dB    27.5 µVrms (ff_hot)       90.0 dB        
2     6    141.6 kΩ         2.99 dB     2.98 to 2.99 dB      28.5 µVrms (ff_hot)       89.7 dB        
3     5    100.2 kΩ         5.99 dB     5.97 to 5.99 dB      30.0 µVrms (ff_hot)       89.2 dB        
4     4    71.0 kΩ          8.98 dB     8.97 to 8.99 dB      32.3 µVrms (ff_hot)       88.6 dB        
5     3    50.2 kΩ          11.99 dB    11.96 to 11.99 dB    35.7 µVrms (ff_hot)       87.7 dB        
6     2    35.6 kΩ          14.98 dB    14.95 to 14.99 dB    40.8 µVrms (ff_hot)       86.5 dB        
7     1    25.2 kΩ          17.98 dB    17.93 to 17.99 dB    48.5 µVrms (ff_hot)       85.0 dB        
====  ===  ===============  ==========  ===================  ========================  ===============

=========================================  =====================  ==============  ===========
Parameter                                  Range                  Limit           Source
=========================================  =====================  ==============  ===========
Gain error from 3(k − 1) dB, codes 1 to 7  at most 0.069 dB       at most 0.5 dB  extracted
THD at 300 mVrms out, codes 1 and 7        at most 0.0033 %       at most 1 %     extracted
Output noise at code 7, no microphone      37.1 to 41.8 µVrms     at most 85 µV   extracted
Output DC at code 7, aux at vref ± 20 mV   1.2 to 2.6 mV          at most 100 mV  extracted
Fast-loop phase margin at code 7           79.7 to 90.0°          at least 50°    extracted
Step of the mean during a 0-7-0 ramp       0.54 to 1.56 mV        at most 5 mV    extracted
Attenuation at code 0 against code 1       176.3 to 178.0 dB      at least 80 dB  extracted
Low corner without a microphone, code 7    3.3 to 5.8 Hz                          extracted
=========================================  =====================  ==============  ===========

The THD figures come from the six aux_thd runs repeated after run S5 with the record's start
restored to 49 ms, on the extracted core (README, Results, run R1). koksa_ctrl passes its
testbench around the model with no failure and no unknown output after reset, and the stock
flow routes it with no DRC violation and 0.365 ns and 0.125 ns of worst slack (hold) at the
slow and fast corners with a 5 % derate (run S5).

Fast settle and power-down
--------------------------

The window opens on the third clock edge after rst_n rises, pd falls or settle rises, and lasts
850 clocks. pd asserts power-down at once and is released on the second clock edge after it
falls. Figures come from run S12 (``signoff run signoff/koksa.toml`` within ``.ci/run`` on a
clean clone of commit e6705e4), with koksa_ctrl in Icarus through d_cosim, the extracted core and
the schematics of the other blocks, at every corner and both biases. The supply ramp starts a
microphone whose gate is discharged (cold) and one charged to its bias (warm).

=======================  ==========================================  ==============================
Event                    Logic                                       Output within 10 mV of vref
=======================  ==========================================  ==============================
Supply ramp (1 ms)       reset released at 1.2 ms, window follows    12.5 to 18.6 ms (see below)
Settle edge, 15 µA step  window restarts, 850 clocks                 8.8 to 15.6 ms
pd released              sleep falls on the 2nd clock, window 3rd    11.3 to 17.6 ms
=======================  ==========================================  ==============================

============================================  ===================  =====================  ==============  ==========
Parameter                                     Typical              Range                  Limit           Source
============================================  ===================  =====================  ==============  ==========
Servo phase margin, window open               72.6°                71.4 to 76.3°          at least 60°    extracted
Low corner, window open                       133 Hz               101 to 174 Hz                          extracted
Servo tail, window closed and open            120 pA, 2.12 nA      98.8 pA to 2.65 nA                     extracted
Tail's 90 % time after the window opens       13.3 µs              12.2 to 13.4 µs                        extracted
Fast path into the tail, window closed        0.009 pA             at most 0.028 pA                       extracted
Output within 10 mV after the supply ramp     16.1 ms              12.5 to 70 ms          at most 30 ms   extracted
Output within 10 mV after a 15 µA step        11.3 ms              8.8 to 15.6 ms         at most 30 ms   extracted
Exit step of the mean after start-up          3.9 mV               0.34 to 12.7 mV        at most 5 mV    extracted
Output within 10 mV after pd is released      13.9 ms              11.3 to 17.6 ms        at most 30 ms   extracted
Supply current in power-down, less I_mic      20.9 nA              10.1 to 21.8 nA        at most 100 nA  extracted
Sense in power-down                           1.133 V              1.123 to 1.141 V                       extracted
Output in power-down                          1.142 V              1.129 to 1.149 V                       extracted
============================================  ===================  =====================  ==============  ==========

Typical is tt at 30 µA, with the cold microphone for the start-up figures. The model bench of
the same run reads the low corner with the window open as 101 to 174 Hz, which the real-number
model takes as f_low_fast_hz. The model holds its output at 1.14 V in power-down, the output
read at tt above.

The ranges above 30 ms and 5 mV come from one case alone, the cold start at ss_cold and 30 µA,
which misses both start-up rows, and signoff/pending lists them. Every other corner, bias and
start settles within 18.6 ms with an exit step of at most 3.9 mV. The cold microphone draws
about 39 µA after the ramp there, M_c then needs ctl near 0.59 V, and once the
window closes the normal tail cannot hold ctl that low (Design notes, The modes through the
logic). A restart after 1 s of power-down at ss_cold, the wake from pd without a microphone
(168 ms at tt) and a settle edge under a loud tone are in Recorded runs.

Main curves
-----------

The curves are drawn by ``python3 tools/plot_datasheet.py`` at 30 µA. The gain, noise, THD and
supply plots come from the records of run S3, which was made before the auxiliary input and
R_sink were fitted, and were not drawn again. The two start-up plots come from run S12 and the
runs of ``make modes`` at commit e6705e4.

.. image:: plots/gain.png

Gain from the buffer's source voltage to the output, from the model bench's AC analysis of
the whole circuit with the bench microphone (extracted core, run S3). The servo's loop lifts
the response 1.6 to 1.8 dB above its 1 kHz gain at 20 to 35 Hz, which the model's first-order
high-pass does not show. Above 20 kHz the fast loop's own roll-off takes over.

.. image:: plots/noise.png

Output noise density by ``.noise`` with the noiseless linear microphone (extracted core, run S3).
The density falls from 0.97 to 1.37 µV/√Hz at 100 Hz to 250 to 260 nV/√Hz at 1 kHz and about
190 nV/√Hz at 10 kHz. The cancellation source's degeneration resistor and the servo's OTA are
the largest contributors (Recorded runs, Largest noise contributors at ff_hot).

.. image:: plots/thd.png

THD at 1 kHz against output level. The lines are the model's sweep, and the circles are the
transistors' stair from which the model takes its clip curve (extracted core, run S3). The
output clips hard on the ground rail, so THD rises from under 0.01 % at 0.80 Vrms to 1 % at
0.87 Vrms. The model's soft curve reads 2 to 12 times more THD than the transistors from 0.75
to 0.84 Vrms and agrees within 15 % from 0.86 Vrms up, and its floor below 0.7 Vrms is its own
noise.

.. image:: plots/psrr.png

Supply-to-output attenuation with the bench microphone (extracted core, run S3). It stays at
55.3 dB or more from 100 Hz to 25 MHz at every corner, and rises to 66 to 74 dB near 150 kHz.

.. image:: plots/startup.png

Output from a supply ramp at 0 V in 1 ms with the bench microphone, its gate discharged, and
the fast window after reset (extracted core, run S12). The output runs to the upper rail while
the boost pulls ctl down, then slews to the reference in the window, and enters the 100 mV band
after 12.0 to 21.9 ms. At ss_cold it then drifts 12.7 mV away once the window closes.

.. image:: plots/window.png

The same start-up with the window held closed (dotted, reset held to the end, ``make modes``)
against the run above (solid). Without the window the output enters the 100 mV band after
180 to 277 ms.

.. image:: koksa_core_layout.png

The drawn core, 492.2 × 317.1 µm (156,089 µm²), drawn by layout/koksa_core.py.

Application notes
-----------------

Connecting the microphone
   Connect the buffer's drain straight to the mic pad. The servo needs the buffer's DC
   current, so no coupling capacitor may sit in between. The buffer's source resistor sets the
   gain (Rf/Rs), and its bias current must lie within 15 to 30 µA. The fast loop's margin was
   simulated with the bench microphone (160 pF gate to source, 120 pF gate to drain, about 1 nF
   at the gate) and 5 pF of pad and trace, so keep the route from the capsule to the pad short.

Driving the reference
   vref drives gates only and draws no DC current. Its source impedance and its noise appear
   at the output, because the op-amp's non-inverting input sits on vref. The bench's 1 kΩ
   source adds 0.89 to 0.91 µVrms to the output over 100 Hz to 10 kHz, about 2.2 times its
   own noise (run S3), so a reference must stay well below 5 nV/√Hz to leave the noise figure
   unchanged.

Without a microphone
   With only the pad on the mic node, the servo turns the cancellation source off and the
   output settles at the reference. The fast loop keeps 56.3 to 62.0° of phase margin over the
   three corners (Recorded runs, Without a microphone, extracted core). A start from a supply
   ramp settles much more slowly than with a microphone, slowest at ss_cold. At tt the output
   is within 2 mV of vref 1.5 s after the ramp (Recorded runs, Without a microphone for 1.5 s,
   extracted core).

Driving the auxiliary input
   Drive aux from a source whose DC lies within 20 mV of vref, and whose AC stays under the
   output's 1 % THD level divided by the gain. The servo cancels an offset's current, but each
   code change first steps the output by the new gain times the offset: with aux 20 mV above
   vref and no microphone, a ramp from code 0 to 7 moves the output's mean by 152.6 mV, and it
   is back within 10 mV 115 ms after the ramp began (Recorded runs, Offset on aux without a
   microphone, schematic). Hold aux_gain at 0 while aux is unused: every tap then stays open,
   and aux reaches the output more than 176 dB below code 1. Change aux_gain freely, since the
   logic only acts on a code that two samples agree on and moves one 3 dB step a millisecond.

Start-up and overload
   At power-up the output first runs to the upper rail while the servo charges, then slews to
   the reference, within 100 mV after 180 to 276 ms at 30 µA (run S3). A burst 6 dB above the 1 % THD level recovers to within 10 mV of
   vref in 41 to 135 ms (Recorded runs, Recovery from a burst, extracted core).

Real-number model
-----------------

model/koksa.sv is a SystemVerilog real-number model for system simulation. It samples every
``step_s`` and computes the output as vref plus the clip curve of the low-passed, high-passed
source voltage times Rf/Rs, with a fixed-seed white and 1/f noise source added ahead of the
low-pass. Its ports are real: ``vdd``, ``vref``, ``v_source`` (the buffer's source voltage,
signal part) and ``out``. Below ``vdd_on_v`` the output is 0 V.

==================  =====  ==================================================================
Parameter           Unit   Meaning
==================  =====  ==================================================================
rf_ohm              Ω      transimpedance, from the fast loop's response at 1 kHz
rs_ohm              Ω      buffer's source resistor (20 kΩ on the bench)
f_low_hz            Hz     servo's -3 dB corner, from the whole circuit's response
f_high_hz           Hz     upper -3 dB corner, from the fast loop's response
swing_pos_v         V      output rail above vref, from a clipped transistor run
swing_neg_v         V      output rail below vref, from the same run
clip_order                 sharpness of the clip curve, set for the transistors' 1 % THD level
noise_white_vrthz   V/√Hz  white output density, fitted to ``.noise``
noise_corner_hz     Hz     1/f corner, fitted to ``.noise``
noise_seed                 seed of the noise source
step_s              s      sample step (1 µs)
vdd_on_v            V      supply below which the model is off (2.0 V)
==================  =====  ==================================================================

The model bench (``benches/model.py``) took these parameters in run S3 at 30 µA:

==================  ==========  ==========  ==========
Parameter           tt          ss_cold     ff_hot
==================  ==========  ==========  ==========
rf_ohm              199.0 kΩ    218.0 kΩ    180.6 kΩ
f_low_hz            7.61        6.23        9.75
f_high_hz           21.2 k      17.4 k      26.4 k
swing_pos_v         1.542       1.354       1.728
swing_neg_v         1.199       1.199       1.198
clip_order          39.7        37.7        42.0
noise_white_vrthz   178 n       184 n       174 n
noise_corner_hz     1703        1383        2244
==================  ==========  ==========  ==========

With them the model's 1 kHz amplitude lies within 0.007 dB of the transistors', its 1 % THD
level within 0.4 % and its noise within 0.6 %.

``make model`` runs the model's self-checking testbench in Icarus Verilog (gain, both corners,
clip level, noise level and repeatability, start from reset without X, Z or NaN).
