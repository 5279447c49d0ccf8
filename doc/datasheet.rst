.. ---------------------------------------------------------------------------
.. datasheet.rst  abicheb datasheet
.. ---------------------------------------------------------------------------

=================
abicheb datasheet
=================

1 Description
=============

abicheb synthesises the varactor control voltage VCTRL of a TCXO on IHP
SG13G2. A delta-VBE sensor of 4 against 32 npn13G2 unit instances gives the
normalised temperature x = (T - 22.5 C)/52.5 K as the current pair
T1 = 1.5 I0 (1 +/- 0.8 x), where I0 = VREF/R_R. A 6-bit sensor-zero word X0
moves the zero of x by (code - 31.5)/64, so the trim can bring back a zero
that mismatch has moved. A Gilbert squarer forms T2 = 1.5 I0 (1 +/- 0.32 T2)
from two copies of T1, and a second Gilbert cell forms the T3 pair from T1
and T2 with the T1 share subtracted. Each pair drives two rhigh R-2R ladders
steered by a coefficient word, a constant current of 1.25 I0 drives a third
ladder, and the summing amplifier turns the current into SUM into a voltage
across R_F. R_F and R_R are one rppd geometry, so the output scale is VREF
times a resistor ratio and is flat in temperature. An NMOS-input buffer
drives VCTRL through a hold switch and R_H, a 1 MOhm rhigh resistor, and a
20 pF cap_cmim holds VCTRL while the macro is powered down.

The sensor and both Gilbert cells form the drawn core tgen_core. Every macro
figure below comes from ngspice with every block, tgen_core included, on its
schematic netlist with estimated wire loads, unless it says otherwise. The
drawn core is checked and simulated alone on its extracted layout
(section 8).

2 Ports
=======

The macro has the ports below. The words are static.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Description
   * - VDDA
     - supply
     - 3.3 V to 3.6 V
     - analog supply
   * - VDDD
     - supply
     - 1.08 V to 1.32 V
     - input side of the level shifters
   * - VSS
     - ground
     - 0 V
     - ground and substrate
   * - VREF
     - input
     - 1.2 V +/- 1 %
     - reference from the host, drives gates only
   * - EN
     - input
     - VDDD
     - bias enable
   * - HOLD
     - input
     - VDDD
     - 1 opens the hold switch
   * - X0_5 to X0_0
     - input
     - VDDA
     - sensor-zero word, offset binary, moves the zero of x by
       (code - 31.5)/64
   * - C0_7 to C0_0
     - input
     - VDDA
     - constant word, unipolar
   * - C1, C2, C3 (_7 to _0)
     - input
     - VDDA
     - T1, T2 and T3 words, offset binary, weight (code - 127.5)/128
   * - VCTRL
     - output
     - 1.10 V to 3.07 V
     - varactor control voltage into 20 pF, through R_H

The sequencer abicheb_seq runs from VDDD on a 1 MHz clock. Its ports are
clk, rst_n (asynchronous, active low), wake (asynchronous, synchronised in two
stages), en, hold and ready.

3 Operation
===========

The sequencer rests with en low and hold high. When wake rises it sets en,
counts SETTLE_CYCLES (14) clock cycles, then clears hold and sets ready.
When wake falls it sets hold on the next edge and clears en one cycle later,
so the switch opens before the buffer loses bias. A burst that ends before
the count returns to rest with hold set.

The hold capacitor holds nothing useful after reset. Every burst until the
first ready therefore clears hold together with en, so the buffer charges
the hold capacitor and the varactor through R_H while the rest settles, and
ready waits FIRST_CYCLES (400) instead of SETTLE_CYCLES. An aborted burst of
this kind sets hold one cycle before en falls.

Inside the macro the buffer stays biased whenever HOLD is low, and its
output pull-down acts only with EN low and HOLD high, so a reset in the
released state opens the switch before the buffer can disturb VCTRL.

4 Output scale, words and trim
==============================

The words weight the terms with the full-scale spans below (summer_dc bench
on the schematic, with stand-in term currents, at typical).

.. list-table::
   :header-rows: 1

   * - Word
     - Term
     - Span at VCTRL
     - Half LSB
   * - C0
     - constant, 1.31 V to 2.80 V
     - 1.49 V
     - 2.9 mV
   * - C1
     - T1
     - 2.87 V
     - 5.6 mV
   * - C2
     - T2
     - 1.15 V
     - 2.2 mV
   * - C3
     - T3
     - 1.38 V
     - 2.7 mV

X0 spans -0.480 to +0.488 in x at typical, a step of 0.0154 (terms bench on
the schematic).

The target is the minimax cubic of Table 1 of "CCII-based TCXO using a
Thermistor Network", 2.1035 + 0.9050 T1 + 0.1740 T2 - 0.4091 T3 volts, which
spans 1.129 V to 3.035 V and lies up to 111.6 mV from the table. The trim
first sweeps temperature at mid-scale words and with C0 and C1 stepped by
48 codes, at X0 code 32. The C1 step alone gives the T1 term, whose zero Tz
sets the offset of x as 5.63 (295.65 K / Tz - 1), and X0 moves by that
offset in steps of 1/64. A second pair at the new code confirms the offset
within 0.008, with up to three passes. The C2 and C3 sweeps follow at that
code. The exchange fits the four words at the table's fourteen temperatures,
a search over the neighbouring integer words minimises the largest error, and
C0 is corrected at 25 C against the affine model before a second search.
The typical X0 and words, fitted by the trim bench on the schematic, are 32,
128, 204, 164 and 52 (fit/words_typical.txt).

5 Characteristics
=================

The figure shows VCTRL of the trimmed macro at typical against the target
cubic and Table 1, with the synthesis error below it. It comes from the final
sweep of the trim bench at typical on the schematic (the run of `make
responses`) and is drawn by `make plots` (doc/plot_vctrl.py).

.. image:: vctrl_typ.png
   :width: 480

The table below gives each row of the specification with its figure at the
corners typ (tt, 3.3 V, 27 C), slow (ss, 3.3 V, -30 C, wcs passives) and
fast (ff, 3.6 V, 75 C, bcs passives). Every figure comes from the signoff
run of signoff/abicheb.toml in a clean clone, with tgen_core and every other
block on its schematic netlist and estimated wire loads (the extracted core
is judged alone, section 8).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typ
     - slow
     - fast
     - Bench
   * - Synthesis error after trim
     - 30 mV
     - 5.38 mV
     - 3.37 mV
     - 8.43 mV
     - trim
   * - Synthesis error after trim, 10 mismatch samples at typ
     - 30 mV
     - 11.4 mV to 29.4 mV
     -
     -
     - trim
   * - Offset of x after X0
     - +/-0.008
     - -0.0066
     - -0.0005
     - -0.0069
     - trim
   * - Offset of x after X0, 10 mismatch samples at typ
     - +/-0.008
     - -0.0026 to +0.0067
     -
     -
     - trim
   * - Untrimmed error, typical words (reported)
     -
     - 5.38 mV
     - 40.4 mV
     - 19.5 mV
     - trim
   * - Largest VCE of any npn13G2, DC sweep
     - 1.2 V
     - 0.81 V
     - 0.81 V
     - 0.82 V
     - trim
   * - Largest VCE of any npn13G2, wake transient
     - 1.2 V
     - 0.98 V
     - 1.03 V
     - 0.96 V
     - wake
   * - Settled VCTRL against the fitted cubic, sequencer acting
     - 30 mV
     - 1.42 mV
     - 1.77 mV
     - 8.43 mV
     - wake
   * - Wake-up (worse of first and later burst)
     - 20 us
     - 16.5 us
     - 16.5 us
     - 16.5 us
     - wake
   * - Release step
     - 3 mV
     - 0.07 mV
     - 1.50 mV
     - 0.03 mV
     - wake
   * - Step on reset in the released state (reported)
     -
     - 0.02 mV
     - 0.02 mV
     - 0.06 mV
     - wake
   * - Hold droop over 1 ms
     - 10 mV
     -
     -
     - 0.38 mV
     - droop
   * - Active current
     - 300 uA
     - 198 uA
     - 174 uA
     - 229 uA
     - wake
   * - Power-down current
     - 200 nA
     - 0.25 nA
     - 0.14 nA
     - 4.3 nA
     - wake
   * - Phase margin, summing loop
     - 55 deg
     - 113.9 deg
     - 100.1 deg
     - 109.1 deg
     - pm_sum
   * - Open-loop gain of the summing amplifier, range ends (reported)
     - 80 dB
     - 90.2 dB
     - 106.2 dB
     - 95.8 dB
     - pm_sum
   * - Phase margin, buffer into R_H and 40 pF
     - 55 deg
     - 130.8 deg
     - 132.8 deg
     - 129.3 deg
     - pm_buf
   * - Phase margin, other loops
     - 55 deg
     - 64.3 deg
     - 66.9 deg
     - 60.3 deg
     - loops
   * - Core current after a supply ramp, over its operating point
     - 0.99 to 1.01
     - 1.000
     - 1.000
     - 1.000
     - startup
   * - Output noise, 10 Hz to 100 kHz, estimate from .noise
     -
     - 1.43 mV rms
     -
     -
     - noise

The unit-current and reference loops cross 0 dB and give the phase margins
above. The PTAT core's loop and the curvature loop stay below 0 dB at every
frequency, with gain margins of 9.7 dB and 9.9 dB at least, so they are
stable whatever their phase. At the ends of the VCTRL range on slow (-9 C
and 61 C) the wake bench gives a wake-up of 16.5 us at both, and a release
step of 0.67 mV and 0.44 mV. The sensor-zero word X0 is chosen by the trim
at each corner (codes 31 and 32 here), and the first burst's ready comes
402.5 us after the wake request with VCTRL behind R_H within 1.1 mV of its
final value.

With tgen_core extracted from its layout the same benches miss the wake-up,
release-step and transient VCE rows, because the extracted core starts late
after EN, and two mismatch samples miss the synthesis error row. These runs
are described in the design notes (4.5.1 and 4.8) and listed in
signoff/pending.

6 Release step and noise
========================

Transient simulation in ngspice is noiseless, so the simulated release step
leaves out sampled noise. The noise bench estimates the noise from .noise at
typical with the typical words, with the host's 0.2 uV per root hertz on VREF
given by a 2.41 MOhm source resistor. It gives 1.43 mV rms at VCTRL from
10 Hz to 100 kHz, and 3.17 mV rms at the buffer output ahead of R_H, against a
budget of 1.0 mV at the buffer output. The table gives the share of each
block at VCTRL (noise bench, schematic).

.. list-table::
   :header-rows: 1

   * - Block
     - Share at VCTRL, mV rms
     - Budget, mV rms
   * - Sensor core, copies that form x, X0 DAC
     - 1.38
     - 0.80
   * - Host reference through VREF
     - 0.13
     - 0.30
   * - Gilbert cells and their folds
     - 0.24
     - 0.30
   * - Ladders, sinks and summing amplifier
     - 0.26
     - 0.35
   * - Buffer
     - 0.03
     - 0.05

The sensor's share is above its line because its delta-VBE core still runs
at about 5 uA. Two samples of 1.43 mV rms differ by 6.1 mV at three sigma,
so a release onto a value held from an earlier burst can step by more than
the 3 mV row once noise is counted, although the noiseless wake bench gives
at most 1.5 mV. Both are listed in signoff/pending. rppd and rhigh make
thermal noise in the same run (rppd_noise_ratio of 1.01 against an ideal
resistor).


7 Crossings, reference limits and sensor spread
===============================================

The runs below are make targets outside CI, on the schematic netlists of
every block. Their results are kept here, misses included.

The block benches ran once at the crossings of the corners (`make
crossings`): slow and hot (ss, 3.3 V, 75 C, wcs passives), fast and cold at
low supply (ff, 3.3 V, -30 C, bcs passives), and passives against
transistors (ss with bcs passives at 3.3 V and -30 C, ff with wcs passives
at 3.6 V and 75 C). The table gives their figures. Every block works at
every crossing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - slow, hot
     - fast, cold
     - ss, bcs
     - ff, wcs
   * - x gain
     - terms
     - 0.996
     - 1.005
     - 1.005
     - 0.994
   * - x offset at X0 code 32
     - terms
     - 0.0155
     - 0.0016
     - -0.0009
     - 0.0218
   * - X0 step in x
     - terms
     - 0.0155
     - 0.0153
     - 0.0153
     - 0.0155
   * - Largest residual after a cubic, T1/T2/T3
     - terms
     - 0.1/1.0/4.2 nA
     - 0.3/0.5/5.3 nA
     - 0.1/0.9/3.0 nA
     - 0.3/0.8/2.8 nA
   * - Largest VCE and VBC of any npn13G2
     - terms
     - 0.81/0.06 V
     - 0.81/0.05 V
     - 0.82/0.05 V
     - 0.80/0.06 V
   * - Core current after a supply ramp, over its operating point
     - startup
     - 1.000
     - 1.000
     - 1.000
     - 1.000
   * - C0 range at VCTRL
     - summer_dc
     - 1.304 V to 2.793 V
     - 1.315 V to 2.806 V
     - 1.295 V to 2.785 V
     - 1.329 V to 2.818 V
   * - Buffer settling, release step, droop over 1 ms
     - sh_step
     - 3.3 us, 0.05 mV, 0.01 mV
     - 2.0 us, 0.07 mV, 0.00 mV
     - 2.4 us, 0.06 mV, 0.00 mV
     - 2.9 us, 0.05 mV, 0.34 mV

The C0 range keeps its 1.49 V span at every crossing but moves by up to
25 mV, so a crystal whose cubic has a constant within about 30 mV of 1.3 V or
2.8 V cannot be reached at every corner. This is listed in signoff/pending.

The trim ran at both ends of the reference's tolerance (`make vref`). The
table gives the X0 code it chose, the offset of x left after it and the
synthesis error after trim. The error holds at both ends. At 1.212 V on slow
the offset of x after X0 is 0.0081, just outside the 0.008 that the project
holds at 1.2 V, and is listed.

.. list-table::
   :header-rows: 1

   * - VREF
     - Corner
     - X0 code
     - Offset of x
     - Synthesis error
   * - 1.188 V
     - typ
     - 35
     - 0.0026
     - 7.78 mV
   * - 1.188 V
     - slow
     - 34
     - 0.0073
     - 5.90 mV
   * - 1.188 V
     - fast
     - 35
     - 0.0023
     - 6.48 mV
   * - 1.212 V
     - typ
     - 28
     - 0.0007
     - 4.28 mV
   * - 1.212 V
     - slow
     - 27
     - 0.0081
     - 6.02 mV
   * - 1.212 V
     - fast
     - 28
     - 0.0005
     - 5.23 mV

The core alone ran over 30 fixed mismatch seeds at typical with X0 at code 32
(`make sensor-mc`). The zero of x lies between -0.360 and +0.201 with a sigma
of 0.133, inside the X0 range of -0.480 to +0.488. The X0 step spreads from
0.0142 to 0.0159 in x.


8 Layout
========

The drawn core tgen_core holds the sensor and both Gilbert cells in
440.6 um by 416.6 um (183,541 um2, tgen_core.area_um2 of the signoff run)
with 10.9 pF of wiring capacitance. The 4 Q1 units sit in common centroid
among the 32 Q2 units of a 6 x 6 array, ringed by dummies. The Gilbert quads
sit cross-coupled in a ringed block of their own, the X0 DAC beside the
V-to-I resistor, and matched rppd pairs between dummies. The signoff run of
signoff/tgen_core.toml gives zero DRC errors in the kit's deck, an LVS match
of 212 devices, and a start-up ratio of 1.000 at typ, slow and fast on the
extracted core alone.

.. image:: tgen_core.png
   :width: 400

9 Verification
==============

Each row of the specification is judged by the signoff command on the benches
below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Kind
     - What it runs
   * - trim
     - command
     - X0 passes, block runs, exchange fit, search, C0 correction and final
       sweep from -30 C to 75 C in 5 K steps
   * - wake
     - command
     - trim, then the macro with the sequencer in d_cosim over two bursts
       and a reset in the released state
   * - droop
     - command
     - 1 ms of power-down at word sets for 1.10 V and 3.07 V
   * - pm_sum, pm_buf, loops
     - command
     - loop gain by injection at word sets for 1.10 V and 3.07 V, on
       abicheb_core with one loop opened at a time
   * - startup
     - deck
     - supply ramp from zero with EN high, core current over its started
       operating point, also on the extracted core alone
   * - noise
     - deck
     - .noise of VCTRL and of the buffer output from 10 Hz to 100 kHz, the
       share of each block, and a check that rppd makes thermal noise

The block benches terms.sp, summer_dc.sp, summer_settle.sp, summer_loop.sp,
summer_noise.sp and sh_step.sp characterise single blocks and run by hand
with `make blocks` or through benches/blocks.toml.

10 Open items
=============

signoff/pending lists every row and part that is not met or not built, with
its reason.
