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
and T2 with the T1 share subtracted. Every log diode and quad device of the
Gilbert cells is four npn13G2 unit instances. Each pair drives two rhigh
R-2R ladders steered by a coefficient word, a constant current of 1.25 I0
drives a third ladder, and the summing amplifier turns the current into SUM
into a voltage across R_F. R_F and R_R are one rppd geometry, so the output
scale is VREF times a resistor ratio and is flat in temperature. An
NMOS-input buffer drives VCTRL through a hold switch and R_H, a 1 MOhm rhigh
resistor, and a 20 pF cap_cmim holds VCTRL while the macro is powered down.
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
     - next edge
     - next edge
   * - en falls after wake falls
     - one cycle after hold
     - one cycle after hold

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
the schematic core before the Gilbert quads were split into units, which
leaves the sensor unchanged). The model bench measures x0_step at each
corner on the extracted core (section 10).

The target is the minimax cubic of Table 1 of "CCII-based TCXO using a
Thermistor Network", 2.1035 + 0.9050 T1 + 0.1740 T2 - 0.4091 T3 volts, which
spans 1.129 V to 3.035 V and lies up to 111.6 mV from the table. The trim
runs at each corner and mismatch sample.

1. Temperature is swept in DC from 75 C to -30 C at mid-scale words, and
   with C0 and with C1 stepped by 48 codes, at X0 code 32.
2. The C1 step alone gives the T1 term, whose zero Tz sets the offset of x
   as 5.63 (295.65 K / Tz - 1). X0 moves by that offset in steps of 1/64,
   and a second pair at the new code confirms the offset within 0.008, with
   up to three passes. The code with the smallest offset is kept.
3. The C2 and C3 sweeps follow at that code, each word stepped alone.
4. The five-point exchange fits the four words at the table's fourteen
   temperatures, and a search over the neighbouring integer words minimises
   the largest error.
5. C0 is corrected at 25 C by the measured value less the affine model's
   prediction, and the search runs again.
6. The final sweep from -30 C to 75 C in 5 K steps gives the synthesis
   error.

The typical X0 and words, fitted by the trim bench on the schematic, are 32,
128, 204, 164 and 52 (fit/words_typical.txt). The untrimmed error uses them
at every corner.

5 Characteristics
=================

The figure shows VCTRL of the trimmed macro at each corner against the
target cubic and Table 1, with the synthesis error below it. It comes from
the final sweeps of the trim bench (signoff sim, extracted core) and is
drawn by `make plots`.

.. image:: vctrl_corners.png
   :width: 480

The table gives each row of the specification at the corners typ (tt,
3.3 V, 27 C), slow (ss, 3.3 V, -30 C, wcs passives) and fast (ff, 3.6 V,
75 C, bcs passives), with the margin of the worst corner. Every figure comes
from the signoff run of signoff/abicheb.toml in a clean clone (CI run of
XX), with tgen_core extracted.

XXTABLE

XXAFTERTABLE

6 Mismatch
==========

The trim runs at typical over ten fixed mismatch seeds (signoff run,
extracted core). The table gives the spread.

XXMISMATCH

7 Wake-up, release step and hold
================================

The figure shows the wake bench at typical: the sequencer's wake, en, hold
and ready, the buffer output ahead of R_H and VCTRL, over the first burst
after reset, a power-down, a later burst and a reset in the released state
(signoff sim of the wake bench, extracted core, drawn by `make plots`).

.. image:: wake_typ.png
   :width: 480

XXWAKE

8 Noise
=======

Transient simulation in ngspice is noiseless, so the simulated release step
leaves out sampled noise. The noise bench estimates the noise from .noise at
typical with the typical words, with the host's 0.2 uV per root hertz on VREF
given by a 2.41 MOhm source resistor. The figure gives the density at VCTRL
and at the buffer output ahead of R_H (signoff sim of the noise bench,
extracted core, drawn by `make plots`).

.. image:: noise_typ.png
   :width: 480

XXNOISE

9 Crossings, reference limits and sensor spread
===============================================

The runs below are make targets outside CI. They ran on the schematic
netlists of every block before the changes of design notes 1.17, 1.18 and
4.5.5 (start-up kick, collector switches, Gilbert quads of unit instances),
and have not been repeated since. Their results are kept here, misses
included.

The block benches ran once at the crossings of the corners (`make
crossings`): slow and hot (ss, 3.3 V, 75 C, wcs passives), fast and cold at
low supply (ff, 3.3 V, -30 C, bcs passives), and passives against
transistors (ss with bcs passives at 3.3 V and -30 C, ff with wcs passives
at 3.6 V and 75 C). The table gives their figures. Every block works at
every crossing.

XXCROSSINGS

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
transistors' final sweep. The table gives it at each corner (signoff run,
model against the extracted core). The row of 10 mV holds at typical.

XXMODEL

11 Sequencer
============

The sequencer is checked with the model in a self-checking testbench
(tb/abicheb_seq_tb.sv), in Verilator 5.046 with a fixed seed and random start
values and in Icarus 13. The clock runs at 1 MHz, and the wake request and
reset change between clock edges. A table of expected en, hold and ready
values is compared on every cycle through reset, the first burst with its
400-cycle count, later bursts with their 14-cycle count, hold set one cycle
before en falls, a wake pulse shorter than the count, the aborted first
burst, wake during STOP and a reset in the released state. At every ready
the model's VCTRL must lie within 2 mV of its static value. The model runs
there with bench values (tests/cases/seq_model_params.txt), not with
measured parameters. A separate Icarus test (tb/abicheb_seq_reset_tb.sv)
samples the outputs every 100 ns from a power-on reset and through resets
in every state, and counts unknown values. The table gives the figures of
the seq bench (signoff run).

XXSEQ

The sequencer is taken through the kit's stock OpenROAD flow for ihp-sg13g2
by flow/flow.py (`make flow`). It places XX standard cells of the 1.2 V
library, XX um2 of cell area, in a 57.6 um by 56.7 um core. The routed
design is timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
corners one at a time, with a 5 % derate on cells and nets, at the 1 MHz
clock with 200 ns input and output budgets. The wake input enters through
the two-stage synchroniser and is not timed. The table gives the flow bench's
figures (signoff run).

XXFLOW

12 Layout
=========

The drawn core tgen_core holds the sensor and both Gilbert cells in
XX um2 (tgen_core.area_um2 of the signoff run) with XX pF of wiring
capacitance. The 4 Q1 units sit in common centroid among the 32 Q2 units of
a 6 x 6 array, ringed by dummies. The Gilbert cells' 48 units sit in two
cross-coupled rows with dummies at the ends, so that the four units of each
quad pair share one centroid, inside a ring of dummies. The X0 DAC sits
beside the V-to-I resistor, and the matched rppd pairs between dummies. The
signoff run of signoff/tgen_core.toml gives zero DRC errors in the kit's
deck, an LVS match and a start-up ratio of 1.000 at typ, slow and fast on
the extracted core alone.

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

The block benches terms.sp, summer_dc.sp, summer_settle.sp, summer_loop.sp,
summer_noise.sp and sh_step.sp characterise single blocks and run by hand
with `make blocks` or through benches/blocks.toml.

14 Open items
=============

signoff/pending lists every row and item that is not met, with its reason
and best figure. XXOPEN
