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
that mismatch has moved. A Gilbert squarer forms the pair
1.5 I0 (1 +/- 0.32 T2) with T2 = 2x^2 - 1 from two copies of T1, and a
second Gilbert cell forms the pair of T3 = 4x^3 - 3x from T1 and T2 with
the T1 share subtracted. Every log diode and quad device of the
Gilbert cells is four npn13G2 unit instances. Each pair drives two rhigh
R-2R ladders steered by a coefficient word, a constant current of 1.25 I0
drives a third ladder, and the summing amplifier turns the current into SUM
into a voltage across R_F. R_F and R_R are one rppd geometry, so the output
scale is VREF times a resistor ratio and is flat in temperature. VREF also
sets the zero of x, which moves by 5.63 times a relative change of VREF, so
the words hold only for the VREF at which they were trimmed. A change of
0.1 % moves x by 0.0056. An NMOS-input buffer drives VCTRL through a hold
switch and R_H, a 1 MOhm rhigh resistor, and a 20 pF cap_cmim holds VCTRL
while the macro is powered down.
The wake-up sequencer abicheb_seq enables the bias, waits for the buffer to
settle and then releases the hold.

The diagram shows the blocks and the signals between them.

::

                     X0
                     |
                +-------------+  T1 pair   +-------------+
     VREF ----->| ptat_sensor |----------->| t2_squarer  |
                | (4:32 npn)  |--+         +-------------+
                +-------------+  |  T1, T2 pairs  |
                     | T1 pair   +------->+---------------+
                     |                    | t3_multiplier |
                     |                    +---------------+
                     v  T1      T2 pair        | T3 pair
                +--------------------------------------------+
     C0..C3 --->| summer: 7 coef_ladder, sum_amp, ref_buffer |
                +--------------------------------------------+
                                     | VSUM
                               +-----------+ hold switch, R_H +----------+
                               | sh_buffer |------------------| 20 pF    |--> VCTRL
                               +-----------+                  | cap_cmim |
     wake, clk --> abicheb_seq --> level_shifter (EN, HOLD)   +----------+

The sensor and both Gilbert cells form the drawn core tgen_core. Every macro
figure below comes from ngspice with tgen_core extracted from its layout and
every other block on its schematic netlist with estimated wire loads, unless
it says otherwise.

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
     - 1.2 V +/- 1 % at trim, then held there, flat in temperature and
       steady over time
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
   * - M4
     - input
     - VDDA
     - 1 powers the T4 cell and its copies and passes C4 to its ladders
       (fourth-order mode), 0 holds both T4 ladders at code 0
   * - C0_7 to C0_0, C0F_1 and C0F_0
     - input
     - VDDA
     - constant word and its fine bits, unipolar 10-bit code
       K = 4 C0 + C0F
   * - C1 to C4 (_7 to _0), C1F to C4F (_1 and _0)
     - input
     - VDDA
     - T1 to T4 words and their fine bits, offset binary, weight
       (K - 511.5)/512 of the 10-bit code K = 4 Ck + CkF; C4 acts only
       with M4 = 1
   * - VCTRL
     - output
     - 1.10 V to 3.07 V
     - varactor control voltage into 20 pF, through R_H, with varactor
       leakage below 100 pA at 75 C

The sequencer abicheb_seq runs from VDDD. Its ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - 1 MHz clock from the host
   * - rst_n
     - input
     - asynchronous reset, active low, forces en low and hold high
   * - wake
     - input
     - burst request, asynchronous, synchronised in two stages
   * - quiet
     - input
     - static, 1 selects the quiet mode of section 3.1, read only while en is high
   * - en
     - output
     - to EN
   * - hold
     - output
     - to HOLD
   * - ready
     - output
     - VCTRL is driven and valid

3 Operation and timing
======================

The sequencer rests with en low and hold high. When wake rises it sets en,
counts SETTLE_CYCLES (14) clock cycles, then clears hold and sets ready.
When wake falls it sets hold on the third clock edge, after the two-stage
synchroniser, and clears en one cycle later, so the switch opens before the
buffer loses bias. A burst that ends before the count returns to rest with
hold set.

The hold capacitor holds nothing useful after reset. Every burst until the
first ready therefore clears hold together with en, so the buffer charges
the hold capacitor and the varactor through R_H while the rest settles, and
ready waits FIRST_CYCLES (400) instead of SETTLE_CYCLES. An aborted burst of
this kind sets hold one cycle before en falls.

Inside the macro the buffer stays biased whenever HOLD is low, and its
output pull-down acts only with EN low and HOLD high, so a reset in the
released state opens the switch before the buffer can disturb VCTRL. In
power-down the Gilbert cells' collector nodes and collector cascode gates
are pulled to VSS, so every burst starts from the same state.

The timing of a burst at 1 MHz is given below, counted from the wake
request at the sequencer's input.

.. list-table::
   :header-rows: 1

   * - Event
     - Later burst
     - First burst after reset
   * - en rises (two-stage synchroniser, registered en)
     - 2 us to 3 us
     - 2 us to 3 us
   * - hold falls
     - 14 cycles after en
     - with en
   * - ready rises
     - 14 cycles after en
     - 400 cycles after en
   * - hold rises after wake falls
     - third edge
     - third edge
   * - en falls after wake falls
     - one cycle after hold
     - one cycle after hold

3.1 Quiet mode
--------------

With quiet high the sequencer refreshes VCTRL at the start of each burst and
then powers the macro down for the rest of it, so VCTRL carries only the
noise of the hold node while the radio uses the crystal. A later burst
releases as in the continuous mode, sets hold REFRESH_CYCLES (200) after the
release and clears en one cycle later. ready stays high until wake falls,
and then falls on the third edge after it while en stays low and hold high.
The first burst after reset, released with en, does the same REFRESH_CYCLES
after its FIRST_CYCLES count has set ready.
quiet is read only while en is high, so it should change only while en or
rst_n is low.

The table gives the clock edge at which each output moves, counted from the
edge at which en rises (edge 0), at 1 MHz. These edges are checked cycle by
cycle in the seq bench.

.. list-table::
   :header-rows: 1

   * - Event
     - Later burst
     - First burst after reset
   * - en rises (2 us to 3 us after wake rises)
     - 0
     - 0
   * - hold falls
     - 14
     - 0
   * - ready rises
     - 14
     - 400
   * - hold rises
     - 214
     - 600
   * - en falls
     - 215
     - 601
   * - ready falls
     - third edge after wake falls
     - third edge after wake falls

A wake request that falls before the hold edge ends the burst as in the
continuous mode. hold rises on the third edge after wake falls, ready falls
with it if it was high, and en falls one cycle later. A reset at any point drives en low and
hold high at once.

4 Words, X0 and trim
====================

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
the schematic at typical, with the sensor as it is now). The model bench
measures the step at each corner on the extracted core (section 10).

The target is the minimax cubic of Table 1 of "CCII-based TCXO using a
Thermistor Network", 2.1035 + 0.9050 T1 + 0.1740 T2 - 0.4091 T3 volts, which
spans 1.129 V to 3.035 V and lies up to 111.6 mV from the table. In the
fourth-order mode it is the minimax quartic of the same table, 2.0836 +
0.8493 T1 + 0.1334 T2 - 0.4364 T3 - 0.0319 T4 volts, 1.154 V to 3.025 V and
102.0 mV from the table. The trim runs at each corner and mismatch sample.

1. Temperature is swept in DC from 75 C to -30 C at mid-scale words, and
   with C0 and with C1 stepped by 48 codes of the 8-bit word, at X0 code 32.
2. The C1 step alone gives the T1 term, whose zero Tz sets the offset of x
   as 5.63 (295.65 K / Tz - 1). X0 moves by that offset in steps of 1/64,
   and a second pair at the new code confirms the offset within 0.008, with
   up to three passes. The code with the smallest offset is kept.
3. The C2 and C3 sweeps follow at that code, each word stepped alone, and
   in the fourth-order mode the C4 sweep.
4. The exchange (five points for the cubic, six for the quartic) fits the
   words in 10-bit codes at the 22 temperatures of the sweep, and a search
   over every code within 3 of the fitted ones minimises the largest
   error.
5. The final sweep from -30 C to 75 C in 5 K steps runs at those words.
   The affine model is then moved onto it at every temperature, which makes
   the model exact at those words, and the search runs again. Where it
   finds other words, another final sweep runs, up to three in all, the
   third on word gains corrected by the change measured between the first
   two. The sweep with the smallest error is kept, and its error is the
   synthesis error.

The trim prints both parts of what the integer words lose against the
continuous words of the moved model: the lattice loss, which the search
predicts, and the model loss, which the final sweep adds to it.

The typical X0 and words, fitted by the trim bench on the schematic, are 32,
128, 204, 164 and 52 (fit/words_typical.txt). The untrimmed error uses them
at every corner.

A curve for another crystal is given by name to `make fit CURVE=NAME`, which
fits its minimax cubic (ORDER=3, the default) or quartic (ORDER=4) and the
words on the committed typical response, and to `make typ CURVE=NAME`, which
trims the macro against it at typical on the schematic netlists. NAME.csv is
taken from tests/fixtures, where curves typed in from elsewhere such as
table1 are kept, or from tests/cases, where the project's own curves are
kept. A curve is refused when it does not run from -30 C to 75 C, when a
point or its fitted polynomial leaves the output range of 1.10 V to 3.07 V,
or when a word would need a code outside its range. That last refusal names
the word, the code and Chebyshev coefficient it would need, and the span that
its codes reach. A line of a curve, response or words file that cannot be
read is refused with its file and line number. With a curve, `make typ`
prints VCTRL against the target and then one line for each row that judges
the trim at that corner, with the figure, the limit and the margin. The
sign-off bench always trims against table1.

`make fit` works in 10-bit codes K = 4 Ck + CkF, where CkF holds the two fine
bits that continue the R-2R ladder of word Ck, and it prints each word
(word_c1) and its fine bits (fine_c1). The integer search tries every code
within 3 of the continuous words in all words at once, 16807 candidates for
five words, which takes about 10 ms. The committed response holds no C4 gain
yet, so ORDER=4 gives C4 the 0.30 V design span on an ideal T4 shape and
prints c4_gain = nominal.

The table gives what `make fit CURVE=table1 ORDER=3` and ORDER=4 print.
The figures come from the model, the affine response of the schematic at
typical in fit/response_typ.csv, and the model error is the largest error
that the response predicts at the integer words over the 22 sweep
temperatures.

.. list-table::
   :header-rows: 1

   * - Figure
     - ORDER=3
     - ORDER=4
   * - Target (V)
     - 2.1035 + 0.9050 T1 + 0.1740 T2 - 0.4091 T3
     - 2.0836 + 0.8493 T1 + 0.1334 T2 - 0.4364 T3 - 0.0319 T4
   * - Error of the target against the curve
     - 111.6 mV
     - 102.0 mV
   * - Target range
     - 1.129 V to 3.035 V
     - 1.154 V to 3.025 V
   * - C0, C1, C2, C3, word (fine bits)
     - 128 (2), 203 (3), 165 (0), 52 (2)
     - 124 (2), 198 (2), 156 (0), 47 (2)
   * - C4, word (fine bits)
     -
     - 101 (1)
   * - Continuous-word residual
     - 0.25 mV
     - 0.06 mV
   * - Model error at the integer words
     - 1.08 mV
     - 1.68 mV

With 8-bit words alone (`python3 fit/fit.py table1 --bits 8`) the cubic
mode predicts 6.51 mV on the same response, so the integer words lose
6.26 mV over the continuous words, against 0.84 mV with the fine bits.

The response file holds one row for each temperature with the temperature,
the nominal VCTRL and the gain of each word in volts per code. Its comment
lines give X0 (`# x0 32`), the code width (`# bits 10`) and the base words
(`# words 512 512 512 512`). Four words mark the cubic mode and five the
fourth-order mode (M4 = 1), and every row must hold two more numbers than
there are words. A file without a bits line holds 8-bit words. A words file
holds one line of X0 followed by each word and its fine bits
(32 128 2 203 3 165 0 52 2), or of X0 and four 8-bit words, whose fine bits
are then 0.

5 Characteristics
=================

The figures and the plot of this section come from the signoff run of
commit 8d747ad, before the fourth-order mode. The same rows on the current
design, with the T4 cell, the 10-bit ladders and the trim's final sweeps,
are given at their worst corners in README.md, from the .ci/run of commit
018b479, which was stopped before its fourth-order benches.

The figure shows VCTRL of the trimmed macro at each corner against the
target cubic and Table 1, with the synthesis error and the 30 mV limits of
its row below it. It comes from the final sweeps of the trim bench at the
three corners in the signoff run of commit 8d747ad in .ci/run (extracted
core), drawn by doc/plots.py --runs from that run's folders. `make plots`
repeats the runs with signoff sim and draws the same curves.

.. image:: vctrl_corners.png
   :width: 480

The table gives each row of the specification at the corners typ (tt,
3.3 V, 27 C), slow (ss, 3.3 V, -30 C, wcs passives) and fast (ff, 3.6 V,
75 C, bcs passives), with the margin of the worst corner. Every figure comes
from the signoff run of signoff/abicheb.toml in a clean clone of commit
8d747ad (.ci/run), with tgen_core extracted and its fingers merged
(design notes 7.1).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typ
     - slow
     - fast
     - Margin
     - Bench
   * - Synthesis error after trim
     - 30 mV
     - 6.83 mV
     - 3.66 mV
     - 7.07 mV
     - 22.9 mV
     - trim
   * - Synthesis error after trim, stretch at typ
     - 12.5 mV
     - 6.83 mV
     -
     -
     - 5.7 mV
     - trim
   * - Offset of x after X0 (own row)
     - +/-0.008
     - -0.0048
     - +0.0010
     - -0.0049
     - 0.0031
     - trim
   * - Untrimmed error, typical words (reported)
     -
     - 6.8 mV
     - 41.3 mV
     - 20.3 mV
     -
     - trim
   * - Largest VCE of any npn13G2, DC sweep
     - 1.2 V
     - 0.78 V
     - 0.78 V
     - 0.79 V
     - 0.41 V
     - trim
   * - Largest VCE of any npn13G2, wake transient (own row)
     - 1.2 V
     - 1.05 V
     - 1.17 V
     - 0.98 V
     - 0.03 V
     - wake
   * - Settled VCTRL against the fitted cubic, sequencer acting
     - 30 mV
     - 1.83 mV
     - 1.53 mV
     - 7.05 mV
     - 23.0 mV
     - wake
   * - Wake-up, worse of first and later burst
     - 20 us
     - 16.5 us
     - 17.5 us
     - 16.5 us
     - 2.5 us
     - wake
   * - Release step
     - 3 mV
     - 0.07 mV
     - 1.51 mV
     - 0.03 mV
     - 1.49 mV
     - wake
   * - Step on reset in the released state (reported)
     -
     - 0.02 mV
     - 0.02 mV
     - 0.06 mV
     -
     - wake
   * - Hold droop over 1 ms, 100 pA varactor leakage (.ci/run of fcbd134)
     - 10 mV
     -
     -
     - 3.00 mV
     - 7.0 mV
     - droop
   * - Active current
     - 300 uA
     - 199 uA
     - 175 uA
     - 230 uA
     - 101 uA at typ
     - wake
   * - Power-down current
     - 200 nA
     - 0.67 nA
     - 0.43 nA
     - 4.9 nA
     - 199 nA at typ
     - wake
   * - Phase margin, summing loop
     - 55 deg
     - 55.4 deg
     - 59.9 deg
     - 62.9 deg
     - 0.4 deg
     - pm_sum
   * - Open-loop gain of the summing amplifier, range ends (reported)
     - 80 dB
     - 90.2 dB
     - 105.8 dB
     - 95.8 dB
     - 10.2 dB
     - pm_sum
   * - Phase margin, buffer into R_H and 40 pF
     - 55 deg
     - 130.8 deg
     - 132.8 deg
     - 129.3 deg
     - 74.3 deg
     - pm_buf
   * - Phase margin, other loops
     - 55 deg
     - 64.6 deg
     - 66.5 deg
     - 59.7 deg
     - 4.7 deg
     - loops
   * - Core current after a supply ramp and a second enable, over its
       operating point
     - 0.99 to 1.01
     - 1.000
     - 1.000
     - 1.000
     - 0.010
     - startup
   * - Model against transistors
     - 10 mV at typ
     - 3.53 mV
     - 2.64 mV
     - 6.94 mV
     - 6.5 mV
     - model
   * - Output noise, 10 Hz to 100 kHz, estimate from .noise (reported)
     -
     - 1.43 mV rms
     -
     -
     -
     - noise

The unit-current and reference loops cross 0 dB and give the phase margins
above. The PTAT core's loop and the curvature loop stay below 0 dB at every
frequency, with gain margins of 9.7 dB and 18.7 dB at least, so they are
stable whatever their phase. The summing loop and the other loops are
judged at four word sets at every corner: the words that put VCTRL at
1.10 V and at 3.07 V, and the words of least and most load on SUM inside the
output range (design notes 3.13). The least load, every word at code 0 at
typ and slow and C1 at 224 alone at fast, gives the summing loop's worst
margin, which is thin at typ (55.4 degrees). The margin of the transient VCE
row is small on slow, where the base followers of the Gilbert cells need
1.17 V of source-gate voltage at -30 C (design notes 1.18). The sensor-zero
word X0 is chosen by the trim at each corner (codes 31 and 32 here). The
untrimmed error uses the typical words regenerated on the current
netlists, so at typ it equals the trimmed error.

6 Mismatch
==========

The trim runs at typical over ten fixed mismatch seeds (signoff run of
commit 8d747ad, extracted core with its fingers merged). The table gives the
spread.

.. list-table::
   :header-rows: 1

   * - Seed
     - Offset of x before X0
     - X0 code
     - Offset of x after X0
     - Synthesis error after trim
   * - 1
     - -0.201
     - 19
     - +0.0002
     - 14.83 mV
   * - 2
     - +0.161
     - 42
     - +0.0053
     - 9.43 mV
   * - 3
     - -0.153
     - 22
     - -0.0008
     - 22.65 mV
   * - 4
     - -0.150
     - 22
     - +0.0027
     - 12.70 mV
   * - 5
     - +0.191
     - 44
     - +0.0028
     - 18.51 mV
   * - 6
     - +0.175
     - 43
     - +0.0068
     - 13.24 mV
   * - 7
     - +0.004
     - 32
     - +0.0041
     - 7.59 mV
   * - 8
     - -0.232
     - 16
     - +0.0054
     - 16.14 mV
   * - 9
     - -0.254
     - 16
     - -0.0062
     - 11.53 mV
   * - 10
     - +0.239
     - 47
     - +0.0058
     - 9.80 mV

Every seed meets the 30 mV row, with 22.7 mV at worst, and X0 brings the
zero of x within -0.0062 to +0.0068, inside the 0.008 of the project's row.
Without X0 the zero of x lies between -0.254 and +0.239. The merged netlist
gives each schematic device one mismatch draw where Magic's extraction gave
one to each finger, so these seeds draw other values than those of the
earlier revisions (24.6 mV at worst and -0.401 to +0.373 before X0 in the
signoff run of 4ce3f3a). Seed 8 first gave 33.8 mV on the merged netlist,
because the trim's search could not follow a large C0 correction (design
notes 4.14), and gives 16.1 mV since that fix.

7 Wake-up, release step and hold
================================

The figure shows the wake bench at typical: the sequencer's wake, en, hold
and ready, the buffer output ahead of R_H and VCTRL, over the first burst
after reset, a power-down, a later burst and a reset in the released state
(the wake bench in the signoff run of commit 8d747ad, extracted core, drawn
by doc/plots.py from that run's folders). The two lower panels give VSUM, the buffer output and
VCTRL of the later burst against their final values in mV, over its wake-up
and after its release.

.. image:: wake_typ.png
   :width: 480

During every wake-up the summing amplifier is driven to its lower rail and
then, from about 6.5 us to 7.9 us after EN, to its upper rail, while the
core's bias lines come up (design notes 4.13). The buffer output follows it
to 0.66 V above its final value 8.3 us after EN, and VSUM then settles with
the summing loop's 0.67 us time constant to 0.13 mV at the release at
typical (signoff sim of the wake bench at typ, extracted core, with a rerun
of its transient that also saved the core's bias lines). The cause lies in
the core and is left to its next revision.

The first burst after reset releases the hold with en, so VCTRL charges
through R_H while the rest settles, and ready comes 402.5 us after the wake
request with VCTRL within 0.12 mV of its final value, the buffer output that
it settles to, at typical and about 2.6 mV short of it on slow, where R_H
and the hold capacitor are slowest (2.58 mV; signoff sim of the refresh
bench at commit 53c7aca, whose sequencer held the first burst on its ready
edge, extracted core; design notes 6.6). A first burst ended at ready holds
VCTRL that far short of its final value. A later burst releases onto the
held value 14 cycles after en. The summing node is within 0.15 mV of its
final value at the release at typical, 0.74 mV at fast and 4.2 mV on slow,
where the extracted core still settles about 13 us after EN
(signoff/pending). At the ends of the VCTRL range on slow, the wake bench
gives a wake-up of 16.5 us and 18.0 us and a release step of 0.67 mV and
0.45 mV at -9 C and 61 C (own rows wake_up_range_ends and
release_step_range_ends). The worst wake-up of every run is therefore
18.0 us, at 61 C on slow, against the 20 us row. These figures come from
the signoff run of commit 8d747ad.

In power-down the switch holds VCTRL on 20 pF of cap_cmim and the varactor.
The droop bench holds VCTRL for 1 ms at 75 C on the fast corner with word
sets for 1.10 V and 3.07 V, with the varactor's leakage bound of 100 pA
drawn from VCTRL, and it falls by 2.71 mV and 3.00 mV (signoff sim of the
droop bench at fast on commit adbd30f, extracted core). The switch alone
gave 0.38 mV at 3.07 V in the signoff run of commit 89d2f1f, so the
varactor sets the droop. The leakage hardly changes while VCTRL moves by millivolts, so the
droop grows in proportion to the hold time, and the longest hold for 3 mV of
droop at 75 C on fast is 1 ms times 3 mV / 3.00 mV, or 1.0 ms. The quiet
mode therefore suits bursts up to 1.0 ms, and longer bursts use the
continuous mode. The power-down current is 0.67 nA at typical and 4.9 nA at
fast (wake bench, average over 20 us of power-down, signoff run of commit
8d747ad).

7.1 Refresh in the quiet mode
-----------------------------

The refresh bench runs one burst of the quiet mode after reset with the
sequencer in d_cosim and the typical words. The buffer charges VCTRL
through R_H for FIRST_CYCLES and REFRESH_CYCLES, and the switch opens
602.5 us after the wake request with the buffer still driving. The
refresh error is VCTRL's distance from the buffer output, the value it
settles to, at that instant, and the hold step is VCTRL's largest departure
from it over the next 10 us, which take in the power-down one cycle later.
The table gives both at every corner (.ci/run of a clean clone of fcbd134,
extracted core). Slow, where R_H and the hold capacitor are slowest, has the
largest refresh error.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - typ
     - slow
     - fast
   * - Refresh error
     - 0.5 mV
     - 0.001 mV
     - 0.093 mV
     - 0.000 mV
   * - Hold step
     - 1 mV
     - 0.015 mV
     - 0.025 mV
     - 0.062 mV

8 Noise
=======

Transient simulation in ngspice is noiseless, so the simulated release step
leaves out sampled noise. The noise bench estimates the noise from .noise at
typical with the typical words, with the host's 0.2 uV per root hertz on
VREF given by a 2.41 MOhm source resistor. The figure gives the density at
VCTRL and at the buffer output ahead of R_H in uV per root hertz (the noise
bench in the signoff run of commit 8d747ad, extracted core, drawn by
doc/plots.py).

.. image:: noise_typ.png
   :width: 480

The noise bench gives 1.43 mV rms at VCTRL from 10 Hz to 100 kHz and
3.17 mV rms at the buffer output ahead of R_H, against a budget of 1.0 mV
at the buffer output. R_H and the hold capacitor cut the buffer's band above
about 4 kHz. The extraction flattens tgen_core, so the sensor and the Gilbert
cells give one share. The table gives the share of each block at VCTRL.

.. list-table::
   :header-rows: 1

   * - Block
     - Share at VCTRL, mV rms
     - Budget, mV rms
   * - tgen_core (sensor, copies that form x, X0 DAC, Gilbert cells)
     - 1.40
     - 0.85
   * - Host reference through VREF
     - 0.13
     - 0.30
   * - Ladders, sinks and summing amplifier
     - 0.28
     - 0.35
   * - Buffer
     - 0.03
     - 0.05

The core's share is above its line because its delta-VBE core still runs at
about 5 uA. The sampled line of the release step follows from the total:
two samples of 1.43 mV rms differ by 6.1 mV at three sigma, so a release onto
a value held from an earlier burst can step by more than the 3 mV row once
noise is counted, although the noiseless wake bench gives at most 1.5 mV.
Both are listed in signoff/pending. rppd and rhigh make thermal noise in the
same run (rppd_noise_ratio of 1.01 against an ideal resistor).

8.1 Phase noise
---------------

A varactor voltage density Sv(f) gives the crystal's single-sideband phase
noise L(f) = 20 log10(K Sv(f) / (sqrt(2) f)), with a pulling slope K of
160 Hz/V for the 16 MHz crystal of Table 1 near 25 C. benches/phase_noise.py
reads the densities that the noise bench writes, straight between listed
points on log scales. In the released state VCTRL carries the density of the
figure above. In the held state the hold switch is open and the macro is
powered down (EN low, HOLD high), and VCTRL is tied to its released value
through a noiseless 1 GOhm from a bench source, whose 4 Hz pole leaves the
1 kHz density alone. The held VCTRL is 2.1150 V against 2.1154 V released.
Every figure of this section comes from signoff sim of the noise bench at
typ on commit 43112fe, with the extracted core.

The table gives L in both states. The TCXO IC of "Precision Crystal
Oscillator Design" (section 9.4) measured about -94 dBc/Hz at 10 Hz for the
whole oscillator.

.. list-table::
   :header-rows: 1

   * - Offset
     - Released, dBc/Hz
     - Held, dBc/Hz
     - Whole oscillator of section 9.4, dBc/Hz
   * - 10 Hz
     - -53.25
     - -
     - about -94
   * - 100 Hz
     - -84.34
     - -
     - -
   * - 1 kHz
     - -114.44
     - -171.88 (row phase_noise_held, at most -150)
     - -
   * - 10 kHz
     - -147.67
     - -
     - -

The released state lies 41 dB above that oscillator at 10 Hz, because of the
core's flicker noise (section 8). In the quiet mode VCTRL is held for the
rest of each burst, so offsets above the inverse of the burst length see
only the held state. Its 22.5 nV per root hertz at 1 kHz is nearly all the
shot noise of the 100 pA leakage bound on about 40 pF, and it meets the row
by 22 dB.

Offsets below the burst rate see the refreshed samples as steps. Two
refreshes dt apart differ by the released density weighted by
2(1 - cos 2 pi f dt) and integrated from 0.01 Hz, because flicker noise below
the bench's 10 Hz counts too. Below 10 Hz the density is extended along the
slope of its lowest listed decade. For refreshes 1 s apart the step is
8.82 mV at three sigma (refresh_step_1s_mv), against the 1.1 mV sampled line
of the release-step budget (signoff/pending).

9 Crossings, reference limits and sensor spread
===============================================

The runs below are make targets outside CI, on the schematic netlists of
every block. Their results are kept here, misses included. They did not all
run on the current revision. The level shifter's crossings, the trim at the
limits of VREF and the steps of the X0 DAC ran on the current core. The
other block benches' crossings and the sensor spread ran before the X0 DAC
change of design notes 4.5.6 and were not rerun, and the trim at the limits
of VREF ran before the trim's new fit after the C0 correction (design notes
4.14).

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
     - 0.1/1.0/4.7 nA
     - 0.3/0.5/4.9 nA
     - 0.1/0.9/2.4 nA
     - 0.3/0.8/3.2 nA
   * - Largest VCE and VBC of any npn13G2
     - terms
     - 0.78/0.06 V
     - 0.79/0.05 V
     - 0.79/0.04 V
     - 0.78/0.06 V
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

The level shifters have a crossing of their own, ss at -30 C with VDDD at
its lowest 1.08 V and VDDA at its highest 3.6 V (wcs passives), where slow
NMOS pull-downs driven from VDDD fight PMOS loads on VDDA. The level_shift
bench drives EN and HOLD as the sequencer does, through 2 kOhm with 1 ns
edges, and loads both shifters with the buffer, and ENA and ENAB also with
the gates of the other blocks' enable devices and the wiring that the
extraction of tgen_core finds on them. It gives the worst delay of the four
outputs, the distance of every settled output from its rail, and the lowest
VDDD, found to 10 mV by bisection on a third copy, at which a shifter still
switches both ways within one 1 us clock cycle. The table gives its figures
(signoff sim of benches/blocks.toml at each corner, schematic level shifter
and buffer, on this revision). The rows of the bench ask for at most 100 ns,
at most 10 mV and a margin of at least 100 mV below the corner's VDDD.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDDD
     - Worst delay
     - Largest level error
     - Lowest VDDD that switches
     - Margin
   * - typ (tt, 3.3 V, 27 C)
     - 1.20 V
     - 4.5 ns
     - 0.007 mV
     - 0.701 V
     - 499 mV
   * - slow, hot
     - 1.08 V
     - 6.3 ns
     - 0.007 mV
     - 0.733 V
     - 347 mV
   * - fast, cold
     - 1.32 V
     - 3.3 ns
     - 0.007 mV
     - 0.667 V
     - 653 mV
   * - ss, bcs
     - 1.08 V
     - 5.6 ns
     - 0.008 mV
     - 0.806 V
     - 274 mV
   * - ff, wcs
     - 1.32 V
     - 4.0 ns
     - 0.005 mV
     - 0.587 V
     - 733 mV
   * - ss, wcs, 3.6 V, -30 C
     - 1.08 V
     - 5.5 ns
     - 0.005 mV
     - 0.806 V
     - 274 mV

The shifters switch at every crossing and meet every row of the bench, so
the level shifter is unchanged. At their weakest crossing the worst delay is
5.5 ns, on the falling edge of ENA, and a shifter still switches with VDDD
at 0.806 V. On ss at -30 C the lowest VDDD is the same with VDDA at 3.3 V
and at 3.6 V, so the higher VDDA does not narrow the margin there.

The trim ran at both ends of the reference's tolerance (`make vref`, on this
revision with the X0 DAC of design notes 4.5.6). The table gives the X0 code
it chose, the offset of x left after it and the synthesis error after trim.
Both hold at both ends. Before that DAC change the offset of x after X0 was
0.0081 at 1.212 V on slow, just outside the 0.008 that the project holds at
1.2 V.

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
     - +0.0033
     - 7.48 mV
   * - 1.188 V
     - slow
     - 35
     - -0.0062
     - 6.27 mV
   * - 1.188 V
     - fast
     - 35
     - +0.0031
     - 4.34 mV
   * - 1.212 V
     - typ
     - 28
     - +0.0033
     - 3.55 mV
   * - 1.212 V
     - slow
     - 28
     - -0.0063
     - 7.13 mV
   * - 1.212 V
     - fast
     - 28
     - +0.0032
     - 8.48 mV

The core alone ran over 30 fixed mismatch seeds at typical with X0 at code 32
(`make sensor-mc`). The zero of x lies between -0.360 and +0.201 with a sigma
of 0.133, inside the X0 range of -0.480 to +0.488. The X0 step spreads from
0.0142 to 0.0159 in x.


The steps of the X0 DAC were measured on the core alone at 22.5 C for every
code (`make x0-steps`, schematic). At nominal the mean step is 105.4 nA of
the T1 pair, the widest step is 0.033 LSB above it, at the end of the range,
and the MSB step is exact to 0.002 LSB. Over ten mismatch samples the widest
step is 0.10 to 0.43 LSB above the mean, at the carries of the larger bits,
and the MSB step alone has a sigma of 0.19 LSB. One LSB is 0.0154 in x, so a
step 0.04 LSB wider than the mean can leave both neighbouring codes outside
the 0.008 of the x offset row, and whether it does depends on where the zero
falls between the codes.

10 Real-number model
====================

abicheb_model (rtl/abicheb_model.sv) is a real-number SystemVerilog model of
the macro with the ports of section 2 and the temperature as a real input.
It runs in Icarus and in Verilator. Its static output is

   VCTRL = v_mid + d1 T1(x) + d2 T2(x) + d3 T3(x) + c0_step (C0 - 128)
   + sum over k of (Ck - 127.5)/128 (gk Tk(x) + ok)

with x = x_gain 5.63 ((T + 273.15)/295.65 - 1) + x_offset + x0_step
(X0 - 31.5), T1 = x, T2 = 2x^2 - 1 and T3 = 4x^3 - 3x. The drift
coefficients d1 to d3 carry the common mode of the term pairs, which the
sinks do not cancel exactly over temperature. Once EN rises, the summing
node follows the static value after t_start with the time constant tau_sum,
and the buffer follows the summing node with tau_buf. While HOLD is low,
VCTRL charges from the buffer through r_hold into c_hold, and while HOLD is
high it falls at i_droop/c_hold. The model integrates in fixed 10 ns steps
and reads its parameters at time 0 from the file named by +abicheb_params.

The model bench takes every parameter at each corner from transistor runs at
that corner, and nothing is typed in.

* c0_step is the mean gain per C0 code of the trim's block sweeps.
* The three term responses per unit weight are fitted together by least
  squares to T1, T2 and T3 of one affine x. This gives x_gain, x_offset and
  each term's gain and offset.
* The drift coefficients are the least-squares coefficients on T1 to T3 of
  the nominal sweep's residual once C0 and the terms are removed, and v_mid
  is the middle of the range of what the drift leaves.
* x0_step is fitted from one more sweep at a second X0 code.
* A 72 us transient of the macro gives t_start and tau_sum from the summing
  node's settling, tau_buf from the area between the summing node and the
  buffer output, and r_hold c_hold from the area between the buffer output
  and VCTRL. A 5 pC test charge on the held VCTRL gives c_hold, and a
  power-down run with VCTRL held by a source gives i_droop.

The model then runs at the trimmed words from -30 C to 75 C in 5 K steps in
both simulators, and track_error_mv is the largest difference from the
transistors' final sweep. The table gives it at each corner (signoff run of
commit 8d747ad, model against the extracted core). The row of 10 mV holds at
typical.

.. list-table::
   :header-rows: 1

   * - Corner
     - track_error_mv
     - Run
   * - typ
     - 3.53 mV
     - signoff run, extracted core
   * - slow
     - 2.64 mV
     - signoff run, extracted core
   * - fast
     - 6.94 mV
     - signoff run, extracted core

At typical the parameters are x_gain 0.981, x_offset 0.0037, x0_step
-0.0149, v_mid 2.109 V, drift 2.1 mV, -5.1 mV and -3.9 mV on T1 to T3,
c0_step 5.86 mV, term gains 1.469 V, 0.600 V and 0.733 V, t_start 7.8 us,
tau_sum 0.64 us, tau_buf 98 ns, r_hold 1.008 MOhm and c_hold 40.1 pF
(same signoff run). `make model` takes the parameters from the schematic
netlists at typical instead. Its static parameters and r_hold and c_hold
are those above to the digits given, because the merged extraction has the
schematic's devices, but its transient is faster without the core's wiring
capacitance: t_start 5.5 us and tau_sum 0.47 us. Its tracking error is also
3.53 mV (make model on commit e15f929, schematic). At fast
the error rises towards 75 C, because the transistors' response there is not
linear in the words, which the model's form cannot follow. The planted fault
t3_ladder_bits_swapped moves the tracking error to 176.5 mV (faults check
of the same signoff run), through t3_offset, which went from 1.7 mV to
-256 mV when the fault was first run.

11 Sequencer
============

The sequencer is checked with the model in a self-checking testbench
(tb/abicheb_seq_tb.sv), in Verilator 5.046 with a fixed seed and random start
values and in Icarus 13. The clock runs at 1 MHz, and the wake request and
reset change between clock edges. A table of expected en, hold and ready
values is compared on every cycle through reset, the first burst with its
400-cycle count, later bursts with their 14-cycle count, hold set one cycle
before en falls, a wake pulse shorter than the count, the aborted first
burst, wake during STOP and a reset in the released state. A second part
runs the quiet mode through a first and a later burst, wake falling during
the refresh and on its last edge, wake low for one sampled edge after the
hold, wake during STOP, and resets during the refresh and after the hold.
At every ready, at the end of every refresh and on the last cycle of ready
the model's VCTRL must lie within 2 mV of its static value. The model runs
there with bench values (tests/cases/seq_model_params.txt), not with
measured parameters. A separate Icarus test (tb/abicheb_seq_reset_tb.sv)
samples the outputs every 100 ns from a power-on reset and through resets
in every state of both modes, and counts unknown values. The table gives
the figures of the seq bench (.ci/run of a clean clone of fcbd134).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - Failures in Verilator
     - 0
     - 0
   * - Failures in Icarus
     - 0
     - 0
   * - Unknown outputs after reset, Icarus
     - 0
     - 0

At the 21 releases and 5 refreshes the model's VCTRL lies within 0.11 mV of
its static value.

The sequencer is taken through the kit's stock OpenROAD flow for ihp-sg13g2
by flow/flow.py (`make flow`). It places 132 standard cells of the 1.2 V
library, 2035.8 um2 of cell area, in a 57.6 um by 56.7 um core. The routed
design is timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
corners one at a time, with a 5 % derate on cells and nets, at the 1 MHz
clock with 200 ns input and output budgets. The wake input enters through
the two-stage synchroniser and is not timed. The static quiet input is timed
with the same budget as rst_n. The table gives the flow bench's figures
(.ci/run of a clean clone of fcbd134).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow
     - fast
   * - Route violations
     - 0
     - 0
     - 0
   * - Worst setup slack
     - 0 ns
     - 798.30 ns
     - 799.29 ns
   * - Worst hold slack
     - 0 ns
     - 0.298 ns
     - 0.126 ns

The setup slack is mostly unused period, because the data paths take about
1 ns of the 1 us cycle. Both corners use the one extraction that the flow
writes, at nominal wiring RC.

12 Layout
=========

The drawn core tgen_core holds the sensor and the three Gilbert cells in
229,503 um2 (463.0 um by 495.7 um) with 17.6 pF of wiring capacitance
(signoff run of signoff/tgen_core.toml on commit 0fad498). The cubic core
took 196,250 um2 with 12.6 pF on commit 8d747ad, and 186,671 um2 with
11.9 pF before the X0 DAC change of design notes 4.5.6. The 4 Q1 units sit
in common centroid among the 32 Q2 units of a 6 x 6 array, ringed by
dummies. The Gilbert cells' 72 units sit in two cross-coupled rows with
dummies at the ends, so that the four units of each quad pair share one
centroid, inside a ring of dummies. The X0 DAC sits beside the V-to-I
resistor, its 65 equal fingers spread over four rows, and the matched rppd
pairs between dummies. The same signoff run gives zero DRC errors in the
kit's deck, an LVS match of 327 devices and 28 ports, and a start-up ratio
of 1.000 at typ, slow and fast for the extracted core alone, on Magic's own
extraction. Magic extracts 812 devices: 587 MOS fingers (238 NMOS,
349 PMOS), 208 npn13G2 units of which 100 are dummies with every terminal
on VSS, 16 rppd and one cap_cmim. The LVS count is smaller, because
parallel fingers and series segments are merged and shorted dummies dropped
before the compare. The macro's configuration simulates the same extraction
with each device's fingers merged back into the schematic's 210 MOS devices
and the shorted dummies left out (layout/merge_fingers.py, design notes
7.1), which signoff matches against the schematic in every run. `make layout` draws, checks and
extracts it. The picture is drawn by layout/picture.py (`make picture`)
from the GDS of this revision. Each device is shaded by the block it
belongs to, the larger groups are named, and the bar gives 100 um.

.. image:: tgen_core.png
   :width: 400

13 Verification
===============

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
     - 1 ms of power-down at word sets for 1.10 V and 3.07 V, with the
       varactor's 100 pA leakage bound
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
       share of each block, a check that rppd makes thermal noise, .noise
       of the held VCTRL with the macro powered down, and the phase noise
       and refresh step from those densities
   * - model
     - command
     - trim, model parameters from its block runs and two transients, the
       model in Verilator and Icarus against the final sweep
   * - seq
     - command, no corner
     - sequencer bench in Verilator and Icarus, reset test in Icarus
   * - flow
     - command, no corner
     - stock OpenROAD flow of the sequencer, derated slack at the slow and
       fast corners

Four planted faults, each a patch applied to a copy, check that the benches
catch a designer's slip. They are listed below.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - startup_sense_on_vref
     - the start-up sense gate wired to VREF, so the core never starts
     - startup
   * - t3_ladder_bits_swapped
     - two bits of one T3 ladder swapped
     - model_tracking
   * - seq_abort_same_edge
     - an aborted burst clears en on the edge that sets hold
     - sequencer_bench_verilator, sequencer_bench_icarus
   * - layout_unlabelled_stripe
     - one drain stripe of a MOS left without its strap
     - LVS of tgen_core

The block benches terms.sp, x0_steps.sp, summer_dc.sp, summer_settle.sp,
summer_loop.sp, summer_noise.sp, sh_step.sp and level_shift.sp characterise
single blocks and run by hand with `make blocks` or through
benches/blocks.toml.

13.1 Sign-off time
------------------

.ci/run builds everything from source, runs the tests and then `signoff run`
on both configurations, and it prints its wall time and the processor time
of everything it ran. The whole run is aimed at 30 minutes on 8 cores and
200 processor minutes in all, so that a 2-core machine finishes inside the
two hours that CI allows. The table below gives both whole runs.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - Processor time
     - Macro's spec check
     - Verdict
   * - .ci/run on a clean clone of 4ce3f3a (before)
     - 5797 s
     - 394 min
     - 5067 s, 373 min
     - SIGNOFF PASS, both
   * - .ci/run on a clean clone of 8d747ad (after)
     - 1564 s
     - 127 min
     - 1163 s, 112 min
     - SIGNOFF PASS, both
   * - .ci/run on a clean clone of 0594a97
     - 1447 s
     - 126 min
     - 1119 s
     - SIGNOFF PASS, both
   * - .ci/run on a clean clone of 7746d40
     - 973 s
     - 79 min
     - 715 s
     - SIGNOFF PASS, both
   * - CI of 89d2f1f (fourth-order mode), on the CI machine
     - 4033 s
     - 249 min
     - not printed
     - SIGNOFF FAIL, abicheb, spec (design notes 7.5)
   * - .ci/run on a clean clone of 5728b00 (fourth-order mode)
     - 2409 s
     - 203 min
     - 180 min in the bench runs
     - SIGNOFF PASS, both
   * - .ci/run on a clean clone of fcbd134 (quiet mode)
     - 2024 s
     - 203 min
     - 184 min in the bench runs
     - SIGNOFF PASS, both
   * - .ci/run on a clean clone of c00e737 (documents only)
     - 2027 s
     - 203 min
     - 188 min in the bench runs
     - SIGNOFF PASS, both

Both ran with 8 cores, the shared folder beside the clone and an empty HOME.
The processor time is the last line of `times` in .ci/run, user and system
time of everything it ran. The before run shared the machine with other
simulations for most of its length, so its wall time is longer than the
3857 s of the last clean run of the earlier revision (9d0546f), while its
processor time is not much affected. Commit 4ce3f3a is the earlier
revision with the benches' time lines added. Commits 8d747ad, 0594a97 and
7746d40 simulate the same circuits and benches and differ only in documents,
tests and the table generators. Their three runs took 973 s to 1564 s and
79 to 127 processor minutes on the same kind of machine, a spread that
follows the load of the host and that the runs themselves do not explain.
The run of 89d2f1f adds the fourth-order mode's benches (trim4 at every
corner, wake4 at typ and slow, pm_sum4 and model4) and runs up to three
final sweeps in every trim. Its CI run failed the macro's spec check; the
part of its output on record does not name the item, and run again here,
pm_sum4 at slow hung in one operating point for more than its 40-minute
limit allows (design notes 7.5). With the loop-gain benches' starts mended,
the run of 5728b00 passed both configurations in 2409 s and 203 processor
minutes on 8 cores, while two other processes edited and simulated beside
it. Its bench runs took 180 processor minutes, 77 of them in the seven wake
transients (cubic at three corners and at the two range ends on slow, and
the fourth-order mode at typ and slow). The 203 minutes lie 3 minutes above
the aim, so a 2-core machine would need about 102 minutes of the 120 that CI
allows (signoff/pending). The run of fcbd134 adds the refresh bench (20.6
processor minutes at three corners) and the held-state noise run, and
took 2024 s and 203 processor minutes with nothing else on the machine.
Its seven wake transients took 68 processor minutes against 77 in the
shared run of 5728b00. The run of c00e737 changes documents alone; its
seven wake transients took 69 and its refresh bench 19 processor minutes.
The two tables below still compare the runs of 4ce3f3a and 8d747ad.

The table gives the processor and wall minutes of each bench run of the
macro's spec check in the runs of 4ce3f3a (before) and 8d747ad (after),
from their run folders. A command
bench prints its own processor time, children included, and a deck prints
ngspice's elapsed time, which stands for both. The wall minutes of a run
include the time it waited for a shared core, so they are longer than its
processor minutes on a loaded machine. The before run shared the machine
with other simulations for most of its length.

.. include:: signoff_time.rst

Every figure of the macro's spec check is compared below, from the
spec/values.csv of the runs of 4ce3f3a (before) and 8d747ad (after). On
the current design, in the .ci/run of 018b479 that was stopped before its
fourth-order benches (the same circuits and benches as 89d2f1f), against
the run of 59183f4, the synthesis error falls from 3.7 mV to 7.1 mV to 0.8 mV to 1.8 mV at the
corners and its worst seed from 22.7 mV to 15.7 mV, with the fine bits and
the trim's final sweeps (design notes 8.1 to 8.4). The untrimmed error moves
because the typical words were regenerated in 10-bit codes. The other loops'
margin rises with the reference buffer's zero resistor (note 3.16), and the
wake-up and the transient VCE on slow move with the T4 cell, its tail-gate
passes and the squarer's followers (notes 1.23 and 1.24).

.. include:: signoff_figures.rst

14 Fourth-order mode
====================

With M4 = 1 the T4 cell forms T4 = 2x T3 - T2 by the Chebyshev recurrence,
one order above the T3 cell. Its log diodes carry a copy of the T3 pair,
its quad tails the T1 pair, and a copy of the T2 pair is sourced into its
fold. The T4 pair drives two more ladders, and C4 weights it. With M4 = 0
the T4 cell, the T3 copy pair and the T2 share carry no current, the T4
tails' gates are cut from the NGP and NGN lines (design notes 1.23), and a
gate in the summer holds both T4 ladders at code 0, which puts no leg of
theirs between SUM and DUMP. Every row of the specification is judged in
that mode. A sink switched by M4 takes the T4 pair's common mode of 2.71 I0
from SUM, so that mid-scale words give the same VCTRL in both modes within
10 mV.

The target of the fourth-order mode is the minimax quartic of the curve,
2.0836 + 0.8493 T1 + 0.1334 T2 - 0.4364 T3 - 0.0319 T4 volts for Table 1
(section 4). `make fit CURVE=NAME ORDER=4` prints it and the five words, and
`make typ ORDER=4` trims the macro against it at typical. The table gives
the full-scale span of each word at VCTRL, as the Chebyshev coefficient of
its term over the 1024 codes, and its fine step at x = +1 (fit/response_typ4.csv,
trim bench on the schematic at typical).

.. list-table::
   :header-rows: 1

   * - Word
     - Term
     - Span at VCTRL
     - Fine step at x = +1
   * - C0
     - constant
     - 1.50 V
     - 1.46 mV
   * - C1
     - T1
     - 2.88 V
     - 2.80 mV
   * - C2
     - T2
     - 1.16 V
     - 1.06 mV
   * - C3
     - T3
     - 1.39 V
     - 1.14 mV
   * - C4
     - T4
     - 0.33 V
     - 0.25 mV

The rows of the fourth-order mode are project rows in
signoff/abicheb.toml (trim4, wake4, pm_sum4 and model4 run the benches of
the cubic mode with M4 = 1). The ten fixed seeds of that mode run as
`make mc4`, outside CI, because with them .ci/run would not fit its
30 minutes on 8 cores (signoff/pending), and `make mc-wide` runs both modes
over 50 further draws. `make modes` writes the tables below from the folders
of a sign-off run, of make mc4 and of make mc-wide. "Continuous words" is
the error of the best real-valued words on the model that chose the kept
words, the shape error that no integer word removes. "Word loss" is the
synthesis error less that, the lattice loss of the search and the model
loss of the final sweep together.

The tables below were written by `make modes` from the .ci/run of a clean
clone of 5728b00 (both modes at the corners, and the cubic mode's fixed
seeds), from make mc4 on the netlists of 89d2f1f (the fourth-order mode's
fixed seeds) and from make mc-wide at commit cdfea20 with seed 101 (the 50
draws of each mode). The circuits of 89d2f1f and 5728b00 are the same.
The draws of cdfea20 predate the squarer followers of design notes 1.24. A
fourth-order draw that failed is listed with the last line of its log, and
the causes are in signoff/pending (trim4_every_draw). The active current
comes from the wake bench of each mode, which runs the fourth-order mode at
typ and slow only. Every figure is from the extracted core.

.. include:: modes.rst

15 Open items
=============

signoff/pending lists every row and item that is not met or not built, with
its reason and best figure. The table gives them in short (figures from the
.ci/run of commit 018b479 unless named).

.. list-table::
   :header-rows: 1

   * - Item
     - Best figure
     - Target
   * - VSUM 12 us after EN, slow
     - 14.4 mV at the release, 31.2 mV at 61 C (signoff sim, 4d58abc)
     - 0.5 mV
   * - Noise at the buffer output, typ
     - 1.44 mV rms at VCTRL, 3.16 mV rms at the buffer output
     - 1.0 mV rms
   * - Sampled line of the release step
     - 8.82 mV at three sigma for refreshes 1 s apart (signoff sim,
       43112fe)
     - 1.1 mV
   * - C0 range over the crossings
     - moves by 25 mV (make crossings, earlier revision); reaches 1.352 V at
       typical with the table's shape
     - 1.3 V to 2.8 V at every corner
   * - Fit test of the C0 correction
     - 13.6 mV
     - 12.9 mV
   * - Word loss over mismatch
     - 5.3 mV over the cubic seeds, 5.1 mV and 5.0 mV over the draws of
       make mc-wide
     - 3 mV
   * - Fourth-order trim at every draw
     - 45 of 50 draws of make mc-wide finished
     - every draw
   * - Fourth-order seeds in CI
     - run as make mc4, met at every seed (at most 7.81 mV)
     - in .ci/run within 30 minutes on 8 cores
   * - Quiet mode
     - sequencer input and refresh deck not built, held-state noise built
       (section 8.1)
     - sections 4 and 8 of the plan
