.. ---------------------------------------------------------------------------
.. design_review.rst  Review findings against the abicheb plan
.. ---------------------------------------------------------------------------

=====================
abicheb design review
=====================

1 Plan review
=============

The plan was reviewed before design work by reading and hand calculation
from the kit's model cards. The table below gives each finding with the case
that fails, its severity, the fix taken into the plan and the run that now
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - R_F in rhigh against term currents set by rppd makes R_F/R_R fall from
       1.148 at -30 C to 0.886 at 75 C. The gain drift multiplies T3 into a
       fourth-order part of 26 mV that no word removes.
     - high
     - R_F and R_R are one rppd geometry (w 0.5 um, l 20 um, 39 bends), so
       their ratio is flat in temperature. rhigh stays in the ladders only.
     - trim bench at every corner (synthesis_error), with fit_residual_mv
       printed
   * - R2
     - At -30 C on slow a quad base sits near 1.86 V, above the ladder
       inputs the quads had to sink from, so the quads saturate.
     - high
     - Quad collectors are cascoded and folded through cascoded PMOS mirrors
       that source into ladders held above VCM.
     - trim bench, hbt_vce row (vce_max_v) and vbc_max_v, at every corner
   * - R3
     - Full-scale words drive the T1 term 2.6 V, past the output range, so
       the trim fits clipped responses.
     - high
     - Block runs step each word by 48 codes from mid-scale, re-centre C0,
       and fail any sweep within 0.1 V of a range end. Stability benches run at
       word sets for 1.10 V and 3.07 V.
     - trim bench (check_range), pm_sum and pm_buf benches
   * - R4
     - Correcting C0 at 25 C against the target doubles a T4-shaped residual
       of 10 mV to 19.8 mV.
     - high
     - C0 is corrected by the measured value less the affine model's
       prediction, then the search runs again.
     - fit test test_constant_correction_does_not_double_fourth_order_residual;
       test_constant_correction_keeps_fourth_order_residual, whose bound of
       10 mV plus half a C0 step no integer words meet with the 1.5 V
       constant span (13.6 mV), is a listed miss in signoff/pending
   * - R5
     - The first burst after reset releases a settled buffer onto an empty
       40 pF capacitor, a full-range jump after ready.
     - high
     - The first burst releases the hold together with en, and ready still
       waits for the count.
     - wake bench, first and later burst (wake_first_us, wake_later_us)
   * - R6
     - A reset in the released state removes bias and opens the switch at
       once, and level-shifter skew lets the pull-down move VCTRL.
     - medium
     - The buffer stays biased while HOLD is low, and its pull-down acts only
       with EN low and HOLD high.
     - wake bench, reset in the released state (reset_step_mv)
   * - R7
     - Sampled noise of two bursts adds 1.6 mV at 3 sigma to the release
       step, and transient simulation is noiseless.
     - medium
     - A sampled-noise line in the release-step budget, computed from the
       noise bench.
     - noise bench (vn_uvrms and the total to 10 MHz). It gives 1.43 mV rms
       at VCTRL at typical on the extracted core, so two samples differ by
       6.1 mV at 3 sigma and the line is not met (signoff/pending,
       release_noise)
   * - R8
     - A summing amplifier that loses gain near the top of the output range
       adds an error that the trim cannot remove.
     - medium
     - Open-loop gain of at least 80 dB at both ends of the output range on
       slow.
     - pm_sum bench, dc_gain_db at both word sets

2 Second review
===============

A second reading of the plan and the specification gave the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A sensor offset d in x moves 2.45 d volts into the T2 coefficient.
       With a 0.6 V T2 span the word runs out at d = 0.051, a 0.9 % error in
       the PTAT-to-VREF ratio.
     - high
     - The T2 span is 1.15 V (T2 pair 1.5 I0 (1 +/- 0.32 T2)), which holds
       the word in range up to d = 0.16.
     - trim bench over mismatch samples, and make vref, which trims at
       1.188 V and 1.212 V at every corner with the T2 word in range
       (results in the datasheet)
   * - S2
     - A first burst aborted after a few cycles leaves a partly charged
       capacitor, and the next burst trusts it and releases late with ready.
     - high
     - Every burst until the first ready releases with en, and an abort sets
       hold one cycle before en falls.
     - rows sequencer_bench_verilator and sequencer_bench_icarus (seq
       bench), which replay single and repeated aborted first bursts, and
       the planted fault seq_abort_same_edge
   * - S3
     - Wake-up and release step are measured only at the corner
       temperatures, never at the ends of the VCTRL range (1.13 V near -9 C
       and 3.04 V near 61 C on slow).
     - medium
     - Run the wake bench on slow also at -9 C and 61 C with trimmed words.
       The case holds: the release step is 13.8 mV at 61 C.
     - own rows wake_up_range_ends and release_step_range_ends

3 Review of the first cut
=========================

The first cut of the whole macro was reviewed from its netlists, its sign-off
table and the wake transients at typical and at 61 C on slow. The table gives
the findings that were fixed in the plan and the runs that cover them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - The kit draws a 10 % area factor for every npn13G2 instance whatever
       its Nx, so a 1:8 core of single devices puts the zero of x off by
       0.29 at one sigma. Seven of ten mismatch samples clipped in the block
       runs, the other three gave 16.7 mV to 36.7 mV.
     - high
     - Q1 and Q2 of 4 and 32 unit instances, and a 6-bit sensor-zero word
       X0 that the trim sets before the block runs.
     - rows synthesis_error_mismatch, x_offset and x_offset_mismatch (trim
       bench, extracted core), the 30-sample sensor run of make sensor-mc
       and the X0 DAC's steps over ten samples of make x0-steps. The Gilbert
       quads are now four unit instances a device, and every X0 bit is
       built from one finger size
   * - R10
     - At 61 C on slow VSUM overshot by about 150 mV after enable and was
       still 16.4 mV high at the release, which gave a 13.8 mV release step.
     - high
     - VSUM within 0.5 mV of its final value 12 us after EN at every corner
       and at both ends of the VCTRL range.
     - rows release_step, release_step_range_ends and wake_up_range_ends,
       and vsum_release_mv printed by the wake bench. The faster summing
       loop settles VSUM by the release, but the core's currents settle
       too late for 0.5 mV at 12 us (listed in signoff/pending)
   * - R11
     - 3.0 mV rms of output noise from 10 Hz to 100 kHz against 0.24 mV
       planned, while the shot noise of a 5 uA core alone gives 1.1 mV.
     - high
     - A 1.0 mV budget by block at the buffer output, a core of 15 uA or
       more, degenerated mirrors and R_H behind the buffer.
     - noise bench (vn_uvrms, vn_buffer_uvrms and the share of each block).
       The core still runs at about 5 uA, and 1.43 mV rms at VCTRL is listed
       in signoff/pending
   * - R12
     - The PTAT core's own loop and the curvature loop between sensor and
       squarer had no stability figure.
     - medium
     - Both loops are brought out as port pairs of tgen_core and opened one
       at a time. Neither reaches 0 dB, so each is stable whatever its phase
       and the bench reports its gain margin.
     - row pm_other_loops (loops bench), with ptat and curvature gain
       margins printed
   * - R13
     - 1.54 V across a squarer quad transistor for about 1 us after enable,
       which no DC sweep saw.
     - medium
     - Cascode gates taken from their own cell's base or tail, and a row on
       the wake transient.
     - row hbt_vce_wake (wake bench, vce_max_v, extracted core), with the
       collectors and their cascode gates pulled to VSS in power-down
   * - R14
     - C0 reached 1.67 V to 2.86 V, so the words of a crystal centred near
       1.5 V fall below code 0.
     - medium
     - C0 spans 1.3 V to 2.8 V, with IC0 raised by a quarter.
     - fit tests on cubics centred at 1.35 V and 2.75 V, on an ideal
       response and on the committed typical response, and the C0 range of
       make crossings (listed in signoff/pending where it moves past the
       ends)

4 Review of the revised plan
============================

The revision for R9 to R14 was reviewed against the specification, the plan
and the kit's model files. The table gives the findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - The nominal words give a curve 1.91 V wide, so no C0 fits a block
       sweep at nominal words into 1.2 V to 2.9 V, and every sweep would
       fail the range rule.
     - high
     - Every block sweep runs with C1 to C3 at mid-scale and at most one
       word stepped, the X0 pair included. The final sweep runs at the
       trimmed words.
     - trim bench at every corner and sample (check_range on each block
       sweep)
   * - R16
     - The transient collector-emitter voltage of R13 was printed but not
       judged.
     - high
     - As R13.
     - row hbt_vce_wake
   * - R17
     - A PTAT scale error e moves the zero and scales the X0 step by the
       same factor, so a code set from x at the zero leaves about 5.63 e
       squared, 0.034 to 0.045 at e = 0.08.
     - medium
     - The offset is taken as 5.63 (295.65 K / Tz - 1), and a second pair at
       the chosen code confirms it, with up to three passes.
     - rows x_offset and x_offset_mismatch; tests of zero_crossing,
       x_offset and next_x0
   * - R18
     - Each current copy that forms x adds its noise through the 5.63
       lever, and an ideal VREF source hides 0.64 mV of host noise.
     - medium
     - The noise bench feeds VREF through 2.41 MOhm, whose thermal noise
       equals the host's 0.2 uV per root hertz. With R_H behind the buffer
       the host's share at VCTRL is 0.13 mV rms against its 0.30 mV line
       (noise bench, typical, extracted core),
       so no filter was built into the sensor. A 25 us filter made I0 creep
       after each enable (design notes 1.9).
     - noise bench shares (vn_share_vref_host_uvrms, and vn_share_core_uvrms
       for the flat extracted core)
   * - R19
     - Three sigma of the difference of two samples of 1.0 mV of mostly
       white noise is 4.2 mV, more than the release-step row.
     - medium
     - R_H of about 1 MOhm between the hold switch and VCTRL, so a held
       sample sees a 6 kHz band, and FIRST_CYCLES of 400 for the first
       burst after reset.
     - noise bench (vn_uvrms at VCTRL), wake bench (first_ready_vctrl_mv),
       the sampled release line of the datasheet

5 Review of the built macro
===========================

The macro as landed, with the core drawn and extracted, was reviewed by
reading its netlists, benches and notes, with loop-gain runs at the slow and
fast corners, a trim over 23 mismatch draws outside the fixed seeds, and the
README's commands tried in a fresh clone. The table gives the findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - The ladders' load on SUM, and so the summing loop's noise gain,
       depends on the words (1.25/R to 6.58/R inside the output range).
       pm_sum and loops ran only the typical words moved to 1.10 V and
       3.07 V, near 4.7/R, where the margin is about 35 degrees higher than
       at a term word at code 0.
     - high
     - pm_sum and loops also run the word sets of least and most SUM
       conductance whose VCTRL stays 0.1 V inside the output range, found
       from the ladders' conductance (benches/sum_load.py) at each corner,
       and the row's figure is the worst over all word sets. At typ and
       slow every word at code 0 loads SUM least, at fast C1 at 224 with
       the others at 0, and 7.0/R is the most. No corner fell below
       55 degrees, so the compensation was not changed. The least-load words
       leave 55.4 degrees at typ, a thin margin that the summing path of
       the quieter core must widen.
     - pm_summing and pm_other_loops at those word sets, every corner
       (signoff run, datasheet section 5); tests of the ladder conductance
       in benches/tests/test_sum_load.py
   * - R21
     - At ss, -30 C, VDDA 3.6 V and VDDD 1.08 V the level shifter's NMOS
       pull-down fights its PMOS load with a hand-estimated margin of 1.5 to
       2, and no bench ran that crossing.
     - medium
     - The level shifter's own bench (level_shift.sp) runs at that crossing
       (ss, 3.6 V, -30 C, VDDD 1.08 V) in `make crossings`, with the real
       sh_buffer and the other blocks' enable gates as its load, and prints
       its delay, the distance of each output from its rail and the lowest
       VDDD at which it still switches. It switches there in 5.5 ns with a
       VDDD margin of 274 mV, so no row was added and no circuit changed.
     - make crossings (level_shift at slow_cold_high, schematic), recorded
       in datasheet section 9
   * - R22
     - `make fit` printed words for a curve from 0.90 V to 3.30 V and for a
       curve that stopped at 20 C, refused an unreachable constant without
       naming the word, stopped on a garbled response file with a numpy
       message, and `make typ` trimmed against table1 whatever CURVE named.
       The committed typical words no longer matched the trim.
     - medium
     - The fit refuses a curve or fitted cubic outside 1.10 V to 3.07 V and a
       curve that does not run from -30 C to 75 C, names a word out of range
       with the code it needs and the span it reaches, and reads every file
       with line numbers. `make typ CURVE=NAME` trims against that curve and
       prints each judged row with its limit, margin, corner and netlist.
       The typical words and response are regenerated by their generators.
     - fit tests of each refused case (fit/tests/test_chebfit.py) and
       benches/tests/test_trim_rows.py; make typ on table1 and on
       tests/cases/varactor_low.csv (datasheet section 4)
   * - R28
     - Over 23 draws outside the ten fixed seeds the cubic trim reached
       39.7 mV at one draw, one trim did not finish in its 40 minutes, and
       one draw left the x offset at 0.0081.
     - high
     - The fourth-order mode, a trim that solves a false operating point
       again instead of fitting to it (design notes 8.5), and a recorded run
       over 50 further draws in both modes.
     - make mc-wide (both modes over 50 draws outside the fixed seeds) and
       make mc4 (the fourth-order mode's ten seeds), every draw recorded in
       datasheet section 14, failures too
   * - R29
     - The trim leaves 6.86 mV at typical where continuous words leave
       0.20 mV, because C1's step sets the lattice and the affine model
       departs from the final sweep.
     - medium
     - Two fine bits on every word, since C1's alone leave 4.9 mV (design
       notes 8.1 and 8.2), a fit at every temperature of the sweep, and up
       to three final sweeps that the model follows with a secant update of
       its gains (notes 8.3 and 8.4). The trim prints the lattice loss and
       the model loss.
     - the trim bench's lattice_loss_mv, model_loss_mv and
       quantisation_loss_mv in both modes, at every corner and over the
       seeds and draws (datasheet section 14)

6 Review of the fourth-order and quiet modes
============================================

The plan's fourth-order and quiet modes, its phase-noise figures and its
sign-off time budget were reviewed against the specification, the plan and
the design as built. The table gives the findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - A sign-off run of the cubic mode took about 450 processor minutes
       against 200, with 13 trims, five wake runs and three model runs that
       each trim again, on an extracted core with one device per finger.
     - high
     - The extracted core's parallel fingers are merged back into the
       schematic's devices (design notes 7.1), each deck starts from the
       bench's last solution with every npn13G2 flagged off (7.2), the wake
       transient's step ceiling is 250 ns, the loop-gain and droop benches
       take their word gains from the typical response, and mismatch samples
       leave out the untrimmed sweep. No row, corner or sample was dropped,
       and benches still share no results.
     - the processor and wall time that .ci/run prints, and the table of
       datasheet section 13.1 from the run folders of two sign-off runs
   * - R24
     - The held-state phase-noise row looked at 10 Hz. That offset needs
       100 ms of hold, over which VCTRL droops 38 mV at 75 C on fast, while
       bursts faster than 20 Hz refresh the sample and carry the released
       -53.5 dBc/Hz. A varactor leaking 1 nA gives 7.1 uV per root hertz at
       10 Hz on 40 pF (-82 dBc/Hz), which the benches' ideal 20 pF hid.
     - high
     - The held state is judged at 1 kHz, the inverse of a 1 ms burst, at
       -150 dBc/Hz. The VCTRL port limits the varactor's leakage to 100 pA
       at 75 C, and the noise and droop benches draw that current from
       VCTRL, the noise bench with its shot noise. The datasheet gives the
       longest hold for 3 mV of droop, 1.0 ms at 75 C on fast.
     - phase_noise_held (-171.88 dBc/Hz at typ) and hold_droop (3.00 mV at
       fast), signoff sim of the noise and droop benches on commits 43112fe
       and adbd30f, extracted core
   * - R25
     - The held-state .noise run had no operating point, because VCTRL has
       no DC path with EN low and HOLD high. Where gmin stepping converged,
       VCTRL settled near the buffer's grounded output.
     - medium
     - VCTRL is tied to its released value through a noiseless resistor
       (noisy=0) from a bench source, and the deck prints its DC VCTRL. As
       built the tie is 1 GOhm, because a 1e15 ohm tie lost the node to the
       switch's leakage, and every node of the deck has a 1 TOhm shunt,
       without which the powered-down macro has no operating point (design
       notes 2.5 and 2.6).
     - held-state run of the noise bench, which prints vctrl_held_v
       (2.1150 V against 2.1154 V released at typ, commit 43112fe)
   * - R26
     - T4 ladders at C4 = 127 raised the cubic mode's noise gain, and the
       quartic mode's loops, wake-up and transient VCE went unjudged.
     - medium
     - M4 gates the C4 bits to code 0 inside the macro (word_gate), which
       hangs no leg of the T4 ladders between SUM and DUMP, and cuts the T4
       tails' gates from NGP and NGN (design notes 1.23). pm_sum4 and wake4
       judge the quartic mode.
     - pm_summing_quartic at the C4 codes of least and most load at every
       corner, hbt_vce_wake_quartic at typ and slow, and every row of the
       cubic mode with C4 at mid-scale behind its gate
   * - R27
     - The step between two refreshes was taken from a band that starts at
       10 Hz, although flicker noise below it counts. With the released
       density falling as f^-0.56 from 200 uV per root hertz at 10 Hz, three
       sigma of the step is 6.1 mV from the 10 Hz band but 9.0 mV for
       refreshes 1 s apart.
     - medium
     - benches/phase_noise.py integrates the released density with the
       weight 2(1 - cos 2 pi f dt) from 0.01 Hz for a 1 s spacing, and
       extends it below 10 Hz along the slope of its lowest decade.
     - refresh_step_1s_mv of the noise bench (8.82 mV at typ, commit
       43112fe, listed in signoff/pending as release_noise), and the
       closed-form cases of benches/tests/test_phase_noise.py
