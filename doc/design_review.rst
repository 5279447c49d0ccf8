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
     - fit test test_constant_correction_keeps_fourth_order_residual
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
     - noise bench (vn_uvrms and the total to 10 MHz); the first cut gives
       3.0 mV rms, so the line is not met and is listed as pending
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
     - trim bench over mismatch samples, which the first cut misses for
       other reasons; a trim at both VREF limits is not built yet and is
       listed as pending
   * - S2
     - A first burst aborted after a few cycles leaves a partly charged
       capacitor, and the next burst trusts it and releases late with ready.
     - high
     - Every burst until the first ready releases with en, and an abort sets
       hold one cycle before en falls.
     - the sequencer's self-checking bench, not built yet and listed as
       pending
   * - S3
     - Wake-up and release step are measured only at the corner
       temperatures, never at the ends of the VCTRL range (1.13 V near -9 C
       and 3.04 V near 61 C on slow).
     - medium
     - Run the wake bench on slow also at -9 C and 61 C with trimmed words.
       The case holds: the release step is 13.8 mV at 61 C.
     - own rows wake_up_range_ends and release_step_range_ends; the release
       step there is listed as pending
