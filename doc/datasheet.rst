.. ---------------------------------------------------------------------------
.. datasheet.rst  abicheb datasheet
.. ---------------------------------------------------------------------------

=================
abicheb datasheet
=================

1 Description
=============

abicheb synthesises the varactor control voltage VCTRL of a TCXO on IHP
SG13G2. A 1:8 npn13G2 delta-VBE sensor gives the normalised temperature
x = (T - 22.5 C)/52.5 K as the current pair T1 = 1.5 I0 (1 +/- 0.8 x), where
I0 = VREF/R_R is 2.85 uA at typical (terms bench, schematic). A Gilbert squarer forms
T2 = 1.5 I0 (1 +/- 0.32 T2(x)) from two copies of T1, and a second Gilbert
cell forms the T3 pair from T1 and T2 with the T1 share subtracted. Each pair
drives two rhigh R-2R ladders steered by a coefficient word, a constant
current drives a third ladder, and the summing amplifier turns the current
into SUM into a voltage across R_F. R_F and R_R are one rppd geometry, so the
output scale is VREF times a resistor ratio and is flat in temperature. An
NMOS-input buffer drives the 20 pF varactor through a hold switch onto a
20 pF cap_cmim, which holds VCTRL while the macro is powered down.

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
     - 1.2 V
     - reference from the host, drives gates only
   * - EN
     - input
     - VDDD
     - bias enable
   * - HOLD
     - input
     - VDDD
     - 1 opens the hold switch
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
     - varactor control voltage into 20 pF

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

The capacitor holds nothing useful after reset. Every burst until the first
ready therefore clears hold together with en, so the buffer charges the
capacitor while the rest settles, and ready still waits for the count. An
aborted burst of this kind sets hold one cycle before en falls.

Inside the macro the buffer stays biased whenever HOLD is low, and its
output pull-down acts only with EN low and HOLD high, so a reset in the
released state opens the switch before the buffer can disturb VCTRL.

4 Output scale and words
========================

The words weight the terms with the full-scale spans below, from the design
currents and R_F = R_R (summer_dc bench on the schematic, with stand-in term
currents).

.. list-table::
   :header-rows: 1

   * - Word
     - Term
     - Span at VCTRL
     - Half LSB
   * - C0
     - constant
     - 1.20 V
     - 2.3 mV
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

The target is the minimax cubic of Table 1 of "CCII-based TCXO using a
Thermistor Network", 2.1035 + 0.9050 T1 + 0.1740 T2 - 0.4091 T3 volts, which
spans 1.129 V to 3.035 V and lies up to 111.6 mV from the table. The trim
steps each word by 48 codes from mid-scale in DC temperature sweeps, fits the
four words by the five-point exchange at the table's fourteen temperatures,
searches the neighbouring integer words, corrects C0 at 25 C against the
affine model and searches again. The words fitted at typical by the trim
bench on the schematic are 93, 204, 165 and 54 (fit/words_typical.txt).

5 Characteristics
=================

The figure shows VCTRL of the trimmed macro at typical against the target
cubic and Table 1, with the synthesis error below it. It comes from the final
sweep of the trim bench on the schematic netlists and is drawn by
`make plots` (doc/plot_vctrl.py).

.. image:: vctrl_typ.png
   :width: 480


The table below gives each row of the specification with the worst figure
over the corners typ (tt, 3.3 V, 27 C), slow (ss, 3.3 V, -30 C, wcs
passives) and fast (ff, 3.6 V, 75 C, bcs passives). Every figure comes from
the signoff run of the first cut on the schematic netlists, with estimated
wire loads; no layout is extracted yet.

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
     - 5.04 mV
     - 6.31 mV
     - 4.39 mV
     - trim
   * - Synthesis error after trim, 10 mismatch samples at typ
     - 30 mV
     - 16.7 mV to 36.7 mV in 3 samples, 7 clip
     -
     -
     - trim
   * - Untrimmed error, typical words (reported)
     -
     - 5.04 mV
     - 38.1 mV
     - 11.6 mV
     - trim
   * - Largest VCE of any npn13G2, DC
     - 1.2 V
     - 0.83 V
     - 0.83 V
     - 0.83 V
     - trim
   * - Settled VCTRL against the fitted cubic, sequencer acting
     - 30 mV
     - 0.83 mV
     - 5.12 mV
     - 4.08 mV
     - wake
   * - Wake-up (worse of first and later burst)
     - 20 us
     - 17.5 us
     - 16.5 us
     - 17.0 us
     - wake
   * - Release step
     - 3 mV
     - 2.89 mV
     - 0.77 mV
     - 2.12 mV
     - wake
   * - Step on reset in the released state (reported)
     -
     - 0.10 mV
     - 0.08 mV
     - 0.14 mV
     - wake
   * - Hold droop over 1 ms
     - 10 mV
     -
     -
     - 0.38 mV
     - droop
   * - Active current
     - 300 uA
     - 193 uA
     - 168 uA
     - 222 uA
     - wake
   * - Power-down current
     - 200 nA
     - 0.23 nA
     - 0.13 nA
     - 4.2 nA
     - wake
   * - Phase margin, summing loop
     - 55 deg
     - 84.5 deg
     - 85.2 deg
     - 88.7 deg
     - pm_sum
   * - Phase margin, buffer into 20 pF
     - 55 deg
     - 93.6 deg
     - 92.8 deg
     - 92.5 deg
     - pm_buf
   * - Phase margin, unit-current and reference loops
     - 55 deg
     - 64.7 deg
     - 65.5 deg
     - 59.8 deg
     - loops
   * - PTAT current after a supply ramp, over its operating point
     - 0.99 to 1.01
     - 1.000
     - 1.000
     - 1.000
     - startup
   * - Output noise, 10 Hz to 100 kHz, estimate from .noise
     -
     - 3.0 mV rms
     -
     -
     - noise

At the ends of the VCTRL range on slow (-9 C and 61 C) the wake bench gives a wake-up
of 16.7 us and 19.5 us and a release step of 1.8 mV and 13.8 mV, which misses
the 3 mV row at 61 C.

6 Release step and noise
========================

Transient simulation in ngspice is noiseless, so the simulated release step
leaves out sampled noise. The table below gives the release-step budget with
the simulated and estimated lines.

.. list-table::
   :header-rows: 1

   * - Source
     - Figure
     - Origin
   * - Droop over the 100 us power-down of the wake bench
     - below 0.1 mV
     - wake bench at 61 C on slow, schematic
   * - Unsettled output, charge injection and feedthrough
     - 0.77 mV to 2.89 mV
     - wake bench release step, schematic
   * - Sampled noise, 3 sigma of two samples
     - not met, see below
     - noise bench estimate
   * - Limit
     - 3 mV
     - specification

The noise bench gives 3.0 mV rms at VCTRL from 10 Hz to 100 kHz and 4.0 mV rms
to 10 MHz at typical. Two samples of that noise differ by far more than the
1 mV that the budget allows, so the release step with noise is not met. The
sources are not broken down yet; the summer alone gave 0.50 mV rms in a
.noise run with stand-in term currents on its schematic, which is not kept in
the project.

7 Verification
==============

Each row of the specification is judged by the signoff command on the benches
below. The figures above come from those benches on the schematic netlists.

.. list-table::
   :header-rows: 1

   * - Bench
     - Kind
     - What it runs
   * - trim
     - command
     - block runs, exchange fit, search, C0 correction and final sweep from
       -30 C to 75 C in 5 K steps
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
       operating point
   * - noise
     - deck
     - .noise of VCTRL from 10 Hz to 100 kHz and to 10 MHz, and a check that
       rppd makes thermal noise

The block benches terms.sp, summer_dc.sp and sh_step.sp characterise single
blocks and are run by hand with `make blocks`.

8 Open items
============

signoff/pending lists every row and part that is not met or not built, with
its reason. The real-number model, the sequencer's own bench, its flow and
the drawn core are not built yet.
