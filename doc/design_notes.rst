.. ---------------------------------------------------------------------------
.. design_notes.rst  Design failures, their causes and fixes
.. ---------------------------------------------------------------------------

====================
abicheb design notes
====================

Each note gives a failure met while designing, its cause and the fix. Every
figure comes from ngspice on the schematic netlists unless the note says
extracted, and each note names the bench that gave it. Block benches marked
as replaced were design decks with stand-in sources that the whole-macro
benches have since replaced, and a transient that is not kept in the project
says so. Each chapter opens with its block as built, and its notes
follow in the order in which they were written.

1 Temperature-term generator
============================

1.0 As built
------------

tgen_core contains the sensor ptat_sensor and three Gilbert cells, and
sources the term pairs T1 to T4, the constant IC0 (1.25 I0) and the summing
path's bias IBSUM (I0) from VDDA. A unit-current loop forces VREF across
R_R, so I0 = VREF/R_R, about 2.85 uA at typical. The delta-VBE core of 4
against 32 npn13G2 units carries VT ln 8 over R_P, about 0.6 I0, and 21
PTAT quarter fingers and a fraction, less 10 quarters of I0, form the T1
pair 1.5 I0 (1 +/- u) with u = 0.8 x. The X0 DAC steers code/64 of a 0.6 I0
sink out of NGP to move the zero of x. The squarer forms T2 from two copies
of T1, the T3 cell multiplies T2 by T1 and takes off a T1 share, and the T4
cell multiplies T3 by T1 and takes off a T2 share from the squarer, so that
T4 = 2x T3 - T2.

Every log diode and quad device is four npn13G2 units. The collector
cascodes of each cell take their gate vcg from PMOS followers one
gate-source voltage above the lower log-diode base, and the folds are PMOS
mirrors with cascodes on VPC. The T4 cell and the copies that feed it run
only while E4 (ENA and M4) is high. In power-down every bias line, every
collector node and vcg are pulled to a rail. The table gives the main
devices and their bias (schematics of the cells).

.. list-table::
   :header-rows: 1

   * - Cell
     - Part
     - Devices
     - Bias
   * - ptat_sensor
     - R_R and unit-current loop
     - rppd w 0.5 um, l 20 um, b 39, NMOS pair 10 um by 2 um
     - I0, 2.85 uA at typ
   * - ptat_sensor
     - Q1, Q2 and R_P
     - 4 and 32 npn13G2 units, R_P of three rppd unit segments
     - about 0.6 I0
   * - ptat_sensor
     - PMOS mirrors
     - 2 um fingers 8 um long, cascodes 2 um long on VPC
     - VPC about 1.6 V below VDDA
   * - ptat_sensor
     - NMOS copies on NGP and NGN
     - 8 um fingers 16 um long, cascodes 2 um long on VNC
     - mirror VDS about 0.36 V
   * - ptat_sensor
     - X0 DAC
     - 65 NMOS fingers 1 um by 16 um on vncx, switches 1 um by 0.5 um
     - 0.6 I0, 0.0154 in x per code at typ
   * - ptat_sensor
     - start-up
     - M10 senses the Q1 branch, M11 0.5 um by 40 um on ENAB
     - M10 holds sux low once the core runs
   * - t2_squarer
     - quad tails M2, M3
     - NMOS 24 um by 16 um, 3 fingers
     - 0.75 I0 (1 +/- u)
   * - t2_squarer
     - followers MF1, MF2
     - PMOS 2 um by 3 um
     - I0/2
   * - t2_squarer
     - outputs
     - T2 at a fold gain of 2, a copy for T3, 1/20 of the fold to CURV, T2
       share 1 um by 9.4 um for T4
     - 1.5 I0 (1 +/- 0.32 T2)
   * - t3_multiplier
     - quad tails M2, M3
     - NMOS 48 um by 16 um, 6 fingers
     - 1.5 I0 (1 +/- u)
   * - t3_multiplier
     - followers MF1, MF2
     - PMOS 1 um by 3 um
     - I0/2
   * - t3_multiplier
     - outputs
     - fold gain 3, T1 share of 1/6 of the tails taken crosswise
     -
   * - t4_multiplier
     - quad tails M2, M3
     - NMOS 40 um by 16 um, 5 fingers, gates through NMOS passes 1 um by
       0.5 um on E4
     - 1.25 I0 (1 +/- u)
   * - t4_multiplier
     - followers MF1, MF2
     - PMOS 2 um by 3 um
     - I0/4
   * - t4_multiplier
     - outputs
     - fold gain 2.5
     - 0.275 I0 per unit of T4
   * - every cell
     - emitter lift
     - rppd w 0.5 um, l 20 um, b 6
     - about 0.42 V, 0.45 V in t4_multiplier

The core's own figures in the .ci/run of 5728b00 (extracted core, every
other block on its schematic) are given below. The PTAT loop and the
curvature loop stay below unity gain, so they are judged by their gain
margin.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Bench
   * - Core current after a supply ramp, over its operating point
     - 1.000
     - 1.000
     - 1.000
     - startup
   * - Unit-current loop, phase margin and crossover
     - 69.4 deg, 721 kHz
     - 70.5 deg, 618 kHz
     - 67.9 deg, 837 kHz
     - loops
   * - PTAT loop, gain margin
     - 9.7 dB
     - 9.7 dB
     - 9.7 dB
     - loops
   * - Curvature loop, gain margin
     - 20.2 dB
     - 19.5 dB
     - 19.5 dB
     - loops
   * - x at 22.5 C after X0
     - -0.0048
     - +0.0010
     - -0.0049
     - trim
   * - Largest VCE of an npn13G2, DC sweep
     - 0.767 V
     - 0.766 V
     - 0.775 V
     - trim
   * - Largest VCE of an npn13G2, wake transient
     - 0.966 V
     - 1.088 V
     - 0.959 V
     - wake

The block benches terms.sp, startup.sp and x0_steps.sp run the core alone,
and datasheet section 9 gives their figures at the crossings of the
corners. Most of the output noise comes from the core, whose copies run at
a few microamps without degeneration, and the noise budget is open (note
4.9).

1.1 Sensor offset of 0.13 in x
------------------------------

The first T1 pair balanced at x = 0.13 instead of 0. The model's emitter
ideality (nf = 1.018) makes the delta-VBE of the 1:8 core 2 % larger than
VT ln 8, and the PTAT current was subtracted from I0 in whole-finger ratios.
The PTAT copies are now quarter fingers with one fractional finger, and the
finger counts are 21 against 10. This also brought the gain of x from 1.08 to
1.00 (terms bench, typical).

1.2 T3 residual of 70 nA to 86 nA
---------------------------------

The T3 pair kept 70 nA to 86 nA after the best cubic, about 35 mV at VCTRL.
The model's ideality rises with temperature (parameter tnf), which bends the
core current by about 1.5e-3 x^2. The T1 pair amplifies that 4.6 times and
the multiplier cubes it. About 1 % of u^2, taken from the squarer's fold, is
now fed back into the sensor's T1P gate line. The reference cascodes also
went into triode at the current extremes, which put an x^4 error into u, so
the reference VDS was raised to 0.36 V. The residual is now 1.3 nA at
typical and 7 nA at slow (terms bench).

1.3 Start-up that never fired
-----------------------------

In the startup bench a VREF-gated device injecting into the core's base line
could lift it to only 0.68 V, below VGS + VBE, so the core stayed off. A later version took
the cascode bias from the core itself, so the cascodes were still off during
the kick. The cascode bias now comes from VREF, and the start-up senses the
Q1 branch.

1.4 Multiplier fold without headroom at slow
--------------------------------------------

In the terms bench the T3 fold node sat at 1.5 V at -30 C on slow, which left the collector
cascode 0.3 V. The fold fingers were doubled.

1.5 Start-up bench that killed its own core
-------------------------------------------

The startup bench first put .nodeset on every core node for its started
operating point. ngspice takes nodesets as the initial state of a transient
with uic too, so the ramp began in a false state and the core died. Only the
two low core nodes (q2e and q1b) are now set, and the start-up sense node
still starts at zero.

1.6 Fold diodes starved by degeneration
---------------------------------------

Notes 1.6 to 1.11 come from a redesign of the core at 16 uA, with rppd
degeneration on every mirror and a VREF filter, which was set aside (note
1.11). Notes 1.12 to 1.16 come from the core that ships.

Once the fold mirrors got rppd degeneration, the squarer's fold diode sat at
0.71 V and a quad transistor saturated, because VPC at 1.57 V left 0.12 V
across the main devices (terms bench, typical). VPC was lowered to about
1.32 V, the cascodes were cut to l = 1 um, and the core mirror and its
cascodes were widened.

1.7 T1 residual from sinks in triode
------------------------------------

After the same change the T1 pair kept 186 nA after the best cubic at
-30 C. The sinks into NGP and their cascodes left saturation where the NGP
current is small. VNC was lowered from 1.43 V to 1.18 V and the NGP and NGN
degeneration cut from 11 to 6 segments (terms bench).
The 16 uA core was set aside (note 1.11).

1.8 Enable deck that lost its VREF filter
-----------------------------------------

A transient from a powered-down operating point did not converge, and a
start with uic emptied the VREF filter through the internal node of its
cap_cmim. The enable deck of that redesign, which is not kept, started
enabled and cycled EN. The 16 uA core was set aside
(note 1.11).

1.9 Charge kick into the filtered VREF
--------------------------------------

The I0 loop crept by 0.04 % with the 25 us time constant of the VREF filter
after each enable, because the gates on the filtered line took charge from
its capacitor (an enable transient of the core alone, typical). The VPC bias
gate was moved to the raw VREF and the opamp's input pair made smaller, which
left 0.014 %. The 16 uA core was set aside (note 1.11).

1.10 NGP overshoot at enable
----------------------------

With the opamp's tail taken from the PTAT core, I0 could only start after the
core, so the PTAT copy drove NGP to 2.76 V at enable. The quad tails then drew
more than the PMOS fold could give, the fold fell to 0.5 V, a quad collector
went 0.81 V below its base, and the T pairs took about 80 us to recover (an
enable transient of the core alone, typical). Taking the opamp's tail and VNC
from PMOS copies on VPC, and the start-up pull-up's gate from PG0, made I0
lead the core and removed the overshoot. With the VREF filter cut to about 2 us, the outputs
reached 0.02 % of final 11.7 us to 13.9 us after enable at the corners.
The 16 uA core was set aside (note 1.11).

1.11 One cascode bias for two lines
-----------------------------------

In the 16 uA core the NG0 line needs VNC of about 1.18 V at typical, while
the T1 diodes at 0.15 I0 need it below 0.97 V, because NGN falls to 0.52 V at
75 C on fast. Every value of the NG0 degeneration traded one corner against
another: the T3 residual after the best cubic was 66 mV at slow with
33 segments, 51 mV at fast with 39 and 260 mV at fast with 45 (terms bench,
mV at VCTRL). Shorter copies (L of 6 um) settled within 8.1 us but raised T3
to 245 mV at fast, because their Early effect varies with u. A separate
cascode gate for the T1 diodes left no bias that kept diode and cascode
saturated over the full current range. The 16 uA core with degeneration on
every mirror was set aside, and the core was rebuilt from the first cut with
the smallest changes that the review asks for.

1.12 Splitter that followed NGP
-------------------------------

The X0 DAC divides a 0.6 I0 sink into 64 common-gate units. With units 4 um
long, the voltage of NGP (0.66 V to 0.78 V over temperature) moved the split,
and the T3 residual after the best cubic rose to 17 nA to 20 nA (terms bench).
Units 16 um long brought it to about 1.2 nA.

1.13 Splitter that slowed VNC
-----------------------------

The long splitter gates on VNC slowed that line, and T1P was 530 % off its
final value 6 us after enable (an enable transient of the core alone). The
splitter now has its own copy of the VNC branch (net vncx), which gave back
the first cut's settling (8 % against 5.4 % at 6 us).

1.14 X0 span too wide
---------------------

A DAC sized on 0.75 I0 spanned about +/-0.62 in x, because the T1 pair
carries 0.8 x. It is sized on 0.6 I0, and codes 0 and 63 put the zero of x at
-0.480 and +0.488 at typical, a step 1.6 % under 1/64 (terms bench).

1.15 Trim that swung between two codes
--------------------------------------

The trim moved between codes 31 and 32 with offsets of +0.0083 and -0.0084,
just outside the x_offset row. The MSB step was 1.065 LSB, which was taken
for the drain bias of the dumped half at VDDA. The MSB unit was narrowed to
31.94 um and the zero then sat just above code 31.5 (trim bench). Note 4.5.6
found the real cause in the LSB unit, and the narrowed MSB is gone.

1.16 Core loops below unity gain
--------------------------------

The loop-gain bench found no crossing in the PTAT core's loop (-9.7 dB at DC,
the positive feedback of the delta-VBE cell) or in the curvature loop (about
-58 dB), and stopped with an error. Such a loop is stable whatever its phase.
The bench now reports its peak gain as a gain margin and takes the phase
margin of the other loops.

1.17 Start-up kick that waited for VPC
--------------------------------------

With the core extracted, the PTAT loop started about 6 us after EN instead
of 2 us, and the core's outputs came within 0.1 % of final 15 us after EN
instead of 8 us (an EN step on the core alone, extracted and schematic, a
transient that is not kept in the project). The start-up pull-up M11 took
its gate from VPC, which falls from VDDA at about 1 uA through its 1.06 pF of
wiring, so the kick on sux came only once VPC was low, and sux itself
carries 0.26 pF. M11 now takes its gate from ENAB, so sux rises within
0.2 us of EN. The extracted core then reaches 0.1 % in 9.5 us at typical,
and its PTAT loop settles 7.5 us after EN on slow. M11 adds about 1 uA while
M10 holds sux low.

1.18 Quad collector charged through power-down
----------------------------------------------

With the core extracted, a quad transistor of the multiplier saw 1.81 V
between collector and emitter 3 us after the second EN on slow, against
1.03 V on the schematic (wake bench, extracted core with note 1.17). Its
collector kept about 1 V through power-down on 0.3 pF of wiring, because
nothing discharges it once the tails and folds are off, and at the next EN
the tails pulled the emitters to 0 V before the bases had risen. Each Gilbert
cell now has an ENAB switch from each collector node to VSS (M10, M11), so
every burst starts with the collectors at 0 V. The first version of the
switches drew 21.9 uA in power-down at typical (wake bench, extracted core),
because the collector cascodes, whose gate vcg floats near 0.8 V when the
core is off, still joined the switches to the folds' pull-ups at VDDA. A
third switch (M12) now pulls vcg to VSS in power-down, and the power-down
current is back to 0.6 nA. The largest VCE of an EN step on the core alone
fell to 1.17 V on slow and 1.05 V at typical (an EN-step transient of the
extracted core alone, not kept). On slow it is set by the base followers,
whose 1.17 V of source-gate voltage at -30 C puts the collector about
VBE + VSG - VGS above the emitter while the tails are still rising, so the
margin to 1.2 V is small there.

1.19 Start-up bench that the wiring fooled
------------------------------------------

With the macro on the extracted core, the planted fault that wires the
start-up sense gate to VREF was no longer caught: the start-up bench still
gave a ratio of 1.000 at every corner (signoff run, faults check). The
extracted wiring couples enough of the 20 us supply ramp into the core to
start it without the start-up circuit. The bench now also takes EN low and
high again with the supply up, as a burst does, and reads the core current
30 us after that second enable. The core gives 1.000 at every corner (signoff
sim of the startup bench on the extracted core alone), and the faulty core
stays off (ratio 1.2e-5 at typical, a manual run of the same deck on the
faulty extracted netlist).

1.20 Operating point lost with M4 low
-------------------------------------

With M4 low the first T4 cell stopped the terms bench at slow, where gmin
and source stepping and the transient operating point all failed at 75 C.
The fold nodes are pulled to VDDA while the cell is off, which leaves the
internal node of each output mirror (x_p3, x_p5) between an off PMOS and its
cascode with no DC path. A pull-up to VDDA converged but fed T4P through the
cascode, whose gate VPC stays biased with M4 low, and the bench's VDDA
current rose from 105.4 uA to 149.8 uA. An NMOS on E4B now pulls each of
these nodes to VSS, which turns the cascode off, and the bench gives
105.38 uA as before (terms bench, slow, M4 low).

1.21 T4 pair with a T2 part
---------------------------

With the T2 share at a quarter of the squarer's fold diode and quad tails of
I0, the T4 pair held 0.30 uA of T2 against 0.63 uA of T4 (least-squares
parts of the terms bench's sweep, typical). The T4 cell's log diodes carry
only about 11 % of T3, so the share had to be smaller than the plain ratio
gives. Tails of 1.25 I0 and share copies 9.4 um long leave 0.01 uA of T2
against 0.79 uA of T4, which is 0.275 I0 for each unit of T4.

1.22 T4 quad collector during wake-up
-------------------------------------

With the cubic cells' base followers (1 um by 3 um on I0/2), a T4 quad
transistor reached 0.95 V between collector and emitter about 3 us after EN
on slow, against 0.92 V in the multiplier (an EN step on the core alone,
schematic, M4 high, a transient that is not kept in the project). NGP
overshoots to 3.2 V then, so the tails hold the emitters near VSS while vcg
sits 1.18 V above the lower base. Narrower collector cascodes took off only
13 mV. Followers of 2 um on I0/4 bring the peak to 0.77 V on slow and 0.72 V
at typical, and the largest DC VBC of the core rises from 0.05 V to 0.13 V
(terms bench, every corner). With narrower cascodes as well it was 0.27 V,
so the cascodes kept the multiplier's size.

1.23 Cubic wake-up slowed by the T4 tails
-----------------------------------------

With the T4 cell in the extracted core, the summing node settled far later
after EN in the cubic mode. At the hold release VSUM was 7.9 mV from final
at typical and 11.1 mV at fast, against 0.15 mV and 0.74 mV before the cell.
It came within 0.5 mV of final 19.0 us after EN at fast, and wake_us rose to
17.7 us at typical and 19.9 us at fast (signoff run of the whole
configuration on commit 15b218d, extracted core). The T4 quad tails
(40 um by 16 um each) took their gates straight from NGP and NGN, so with
M4 low every enable still charged about 1.5 pF more on each line. With these
two gates tied to VSS in a scratch copy of the extracted netlists, the fast
corner gave 0.15 mV at the release and 16.5 us of wake_us (signoff sim of the
wake bench, fast, 75 C). Each tail gate now reaches its line through an NMOS
pass on E4 (1 um by 0.5 um) and is held at VSS by an NMOS on E4B, so with M4
low NGP and NGN see only a pass junction. No DC current flows in a gate
line, so the passes add no error with M4 high. An NMOS pass is enough
because both lines settle below 1 V. The table gives the wake bench after
the change (signoff sim of the wake bench, one run for each temperature,
extracted core, commit 0fad498).

.. list-table::
   :header-rows: 1

   * - Corner
     - wake_us
     - vsum_release_mv
     - VSUM within 0.5 mV
     - vce_max_v
   * - fast, 75 C
     - 16.5 us
     - 0.13 mV
     - 14.0 us after EN
     - 1.054 V
   * - slow, -30 C
     - 18.9 us
     - 14.7 mV
     - 17.9 us after EN
     - 1.203 V
   * - slow, -9 C
     - 16.5 us
     - 1.6 mV
     - 14.9 us after EN
     - 1.152 V
   * - slow, 61 C
     - 19.4 us
     - 32.4 mV
     - 18.0 us after EN
     - 0.999 V

The fast corner is back to its wake_us of 16.5 us before the T4 cell. The
slow corner and its 61 C range end (18.0 us before the cell) still settle
late, although at -30 C every saved core node is within 1 mV of final
12.6 us after EN, so the rest of the delay lies in the summing path. A
squarer quad (cn to e1) also reaches 1.203 V of VCE at -30 C on slow about
8 us after the first EN, above the 1.2 V of the hbt_vce_wake row. Both are open. The wake4 bench at slow
(M4 high) stopped on an error of the Icarus shim of d_cosim (time reversal
at 0.5 us, while the sequencer is still in reset), so the
hbt_vce_wake_quartic row has no figure after this change. Note 1.24 brings
the squarer quad below 1.2 V.

1.24 Squarer quad over 1.2 V in the first wake on slow
------------------------------------------------------

With the T4 cell in the core, a squarer quad (cn to e1) reached 1.202 V of
VCE on slow about 8 us after the first EN, against 1.17 V before (wake
bench, signoff run 15b218d, extracted core), and 1.203 V after note 1.23.
Its tail starts later than its cascode gate, which the followers MF1 and
MF2 hold one PMOS gate-source voltage above the log diodes' bases, so the
collector rises with the gate while the emitter still sits low. The
followers were widened from 1 um to 2 um at the same current, which lowers
the cascode gate by about 0.1 V. The quad's largest VCE over the wake
transient on slow fell to 1.088 V, and wake-up there is 18.9 us, 16.5 us at
-9 C and 19.2 us at 61 C (signoff sim of the wake bench at slow and its
range ends, extracted core, with this change on 7768d7b).

1.25 Sources of the output noise at 10 Hz
-----------------------------------------

The noise bench gives 192 uV per root hertz at VCTRL at 10 Hz, the density
behind the released phase noise of -53 dBc/Hz there. Run on the schematic
core, whose
device names survive, with each device's density at 10 Hz written out
(signoff sim of the noise bench at typ on commit e2ba1bf with --schematic
and one more write line in the deck, not kept), the sensor gives 92 % of the
noise power, the summer 5 % and the T3 cell 2.5 %. The table gives the
devices with more than 5 %, all flicker noise of the sensor's mirrors.

.. list-table::
   :header-rows: 1

   * - Device
     - Part
     - Size (W/L, fingers)
     - Density at VCTRL
     - Share of power
   * - MP2
     - core mirror, Q2 side
     - 8 um / 8 um, 4
     - 109 uV/rtHz
     - 32 %
   * - MP15
     - I0 output copy
     - 8 um / 8 um, 4
     - 64 uV/rtHz
     - 11 %
   * - MP0
     - I0 reference mirror
     - 8 um / 8 um, 4
     - 61 uV/rtHz
     - 10 %
   * - MP7
     - 1.5 I0 copy
     - 12 um / 8 um, 6
     - 58 uV/rtHz
     - 9 %
   * - MN0
     - I0/4 NMOS copy
     - 8 um / 8 um, 4
     - 58 uV/rtHz
     - 9 %
   * - MP5
     - I0 copy
     - 8 um / 8 um, 4
     - 52 uV/rtHz
     - 7 %

The summing amplifier's input pair (MP1 and MP2 of sum_amp, 80 um / 2 um)
gives 25 uV per root hertz each. An eightfold cut of the density therefore needs the
sensor's mirrors, the core mirror first, to lose most of their flicker
noise through larger area and rppd degeneration, as the plan's noise budget
assumed.

2 Hold path
===========

2.0 As built
------------

sh_buffer is an NMOS-input two-stage Miller amplifier, closed to unity gain
at the top level from OUT to FB, that drives VCTRL through the hold switch
and R_H. VCTRL is held on a 20 pF cap_cmim in the cell and the 20 pF
varactor, so R_H sees about 40 pF. The buffer takes its bias from VREF
through its own resistor, not from the core. A static NOR of ENA and HOLDAB
drives PD, which removes the bias and pulls the output down only while EN
is low and HOLD is high, so the switch is always open before the buffer
loses bias. Two level_shifter cells bring EN and HOLD from VDDD to VDDA.
Each is a cross-coupled pair whose NMOS pull-downs win against long PMOS
loads at a VDDD of 1.08 V on ss at -30 C. The table gives the main devices
and their bias (schematics of the cells).

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - Bias or value
   * - Input pair M1, M2
     - NMOS 10 um by 1 um, weak inversion
     - tail 4 uA
   * - Mirror M3, M4
     - PMOS 10 um by 1 um
     -
   * - Output stage M6, M7
     - PMOS 15 x 10 um by 1 um, NMOS sink 15 x 4 um by 2 um
     - 30 uA
   * - Bias MB1, RB
     - NMOS 10 um by 2 um on VREF, rppd 208 kOhm
     - 2 uA
   * - Compensation RZ, CC
     - rppd 20 kOhm, cap_cmim 4 pF
     - crossover near 2 MHz
   * - Hold switch MS1, MS2
     - NMOS 1 um by 0.45 um on HOLDAB, PMOS 2 um by 0.45 um on HOLDA
     -
   * - R_H
     - four rhigh units 1 um by 170 um in series
     - 1.006 MOhm, 4 kHz with 40 pF
   * - Hold capacitor CH
     - four cap_cmim 57.7 um square
     - 20 pF, 18 pF on bcs
   * - level_shifter
     - NMOS pull-downs 4 um by 0.45 um, PMOS loads 0.5 um by 2 um
     - no static current

The hold path's figures in the .ci/run of 5728b00 (extracted core, every
other block on its schematic) are given below. The buffer's loop gain is
76.1 dB at 3.07 V and 88.3 dB at 1.10 V at typical (pm_buf).

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Bench
   * - Buffer loop into R_H and 40 pF, phase margin and crossover
     - 130.8 deg, 2.2 MHz
     - 132.8 deg, 1.9 MHz
     - 129.3 deg, 2.6 MHz
     - pm_buf
   * - Release step
     - 0.065 mV
     - 1.451 mV
     - 0.029 mV
     - wake
   * - Release step at -9 C and 61 C
     -
     - 0.628 mV, 0.617 mV
     -
     - wake
   * - Hold droop over 1 ms at 3.07 V
     -
     -
     - 0.377 mV
     - droop

The quiet mode's rows hold_step and refresh_error come from the refresh
bench (design notes 6.6), which the .ci/run of 5728b00 did not yet hold. The block bench
sh_step.sp runs the buffer with its level shifters, and level_shift.sp
gives the shifters' delay and VDDD margin at the crossings (datasheet
section 9).

2.1 Operating point that did not converge
-----------------------------------------

The first interlock clamps were series stacks (NMOS on ENAB and HOLDA, PMOS
on ENA and HOLDAB). In normal operation both devices of each stack are off,
so the midpoint had no DC path, gmin and source stepping failed, and ngspice
fell back to a transient operating point. One static NOR and an inverter now
drive single clamp devices (buffer block decks, replaced).

2.2 Held value lost on wake
---------------------------

A transmission-gate mux that chose the pull-down signal shorted HOLDA to
ground for about 2 ns at each ENA edge. HOLDA dipped to 0.7 V, the switch's
PMOS turned on, and VCTRL was tied to the grounded buffer output, an error of
3.9 mV at 3.07 V. The NOR drives gates only, and the held error is 0.1 mV
(sh_step bench).

2.3 Low buffer gain at the top of the range
-------------------------------------------

With 2 um by 1 um loads the output device left saturation at 0.23 V and the
gain fell to 59 dB at 3.07 V. Loads of 10 um by 1 um, with the output device
at 15 times the load, give 76 dB to 82 dB (buffer loop-gain block deck,
replaced; the pm_buf bench on the whole macro gives 76 dB at typical).

2.4 Low buffer bias
-------------------

Body effect raised the VGS of the VREF-driven bias device to 0.77 V, giving
1.4 uA instead of 2 uA (sh_step bench). The bias resistor was cut from
312 kOhm to 208 kOhm.

2.5 Held noise run without an operating point
---------------------------------------------

The held-state .noise run powers the whole macro down with the switch open
(EN low, HOLD high), and its operating point failed. Dynamic and true gmin
stepping, source stepping and the transient operating point all gave up,
with a singular matrix at inner nodes of the powered-down ladders and of
R_H, and Newton then sent an npn13G2 of the extracted core to NaN. Starting
every npn13G2 off did not help (a stand-in deck of the noise bench, not
kept). The noise deck now sets rshunt=1e12, which gives every node 1 pS to
ground, and the held operating point converges in seconds. The shunt moves
the released VCTRL by 0.67 mV and the released totals by less than 0.01 %
(vn_uvrms of 1438.60 uV in signoff sim of the noise bench at typ, against
1438.62 uV in the signoff run of commit 89d2f1f, both on the extracted
core), and the deck's elapsed time falls from 190 s to 140 s.

2.6 Held node lost through a 1e15 ohm tie
-----------------------------------------

VCTRL was to be held at its released value through a noiseless 1e15 ohm from
a bench source. With the switch open, VCTRL instead settled at -42 mV, near
the buffer's grounded output, because the switch and R_H leak about 0.56 pA
at typical, which would need 560 V across the tie (the sample-and-hold alone
in a stand-in deck, not kept). The shunts of note 2.5 add about 30 pA more
on the nodes of R_H. The tie is now a noiseless 1 GOhm (noisy=0), whose pole
with 40 pF lies at 4 Hz, so at 1 kHz its admittance is 0.4 % of the
capacitor's, and Vheld is corrected once for the drop across the tie. The
held VCTRL is 2.1150 V against 2.1154 V released (signoff sim of the noise
bench at typ, extracted core).

3 Summing path
==============

3.0 As built
------------

The summer level (spice/summer.spice) contains nine coef_ladder cells, the
word_gate of C4, the summing amplifier sum_amp, the reference buffer
ref_buffer and the common-mode sinks. Each term pair drives two ladders,
the P-side one with SUM and DUMP swapped, so that a higher code lowers the
current into SUM and raises VOUT, and IC0 drives the C0 ladder. A ladder is
a 10-bit R-2R current divider (eight bits and two fine bits) of rhigh
units, whose legs are steered to SUM or to DUMP. ref_buffer holds DUMP at
VREF and sinks the dumped current, and sum_amp holds SUM at DUMP and turns
the current into SUM into VOUT across R_F. R_F has the geometry of R_R, so
the output scale is VREF times a resistor ratio. The sinks copy IBSUM, each
a 4 um by 8 um unit over an rppd that drops 0.48 V, and take the term
pairs' common mode off SUM and off the T3 lines. With M4 low, word_gate
forces C4 to code 0, which leaves the T4 ladders off SUM, and the T4 sink
is off. The table gives the main devices and their bias (schematics of the
cells and the summer level).

.. list-table::
   :header-rows: 1

   * - Cell
     - Part
     - Devices
     - Bias or value
   * - coef_ladder
     - R unit
     - rhigh 2 um by 74 um
     - 52 kOhm
   * - coef_ladder
     - steering switches
     - NMOS 20 um by 0.45 um, 2 fingers
     - 115 Ohm on
   * - summer
     - SUM sink
     - 7 units
     - 6.98 I0
   * - summer
     - T3 sinks
     - 3 units on each line
     - 2.6 I0 each
   * - summer
     - T4 sink, on with M4
     - 3 units, rppd 1.40 um wide
     - 2.71 I0
   * - sum_amp
     - input pair MP1, MP2
     - PMOS 80 um by 2 um, 8 fingers, weak inversion
     - tail 3 I0
   * - sum_amp
     - mirror MN7, MN8
     - NMOS 4 um by 16 um, cascodes on CASN
     -
   * - sum_amp
     - second stage MN11, MP12
     - NMOS 12 um by 1 um, PMOS load
     - 6 I0
   * - sum_amp
     - Miller CC, RZ
     - cap_cmim 0.45 pF, rppd 1 um by 10 um
     -
   * - sum_amp
     - feedback R_F, CF
     - rppd as R_R, cap_cmim 0.6 pF
     -
   * - ref_buffer
     - pair MP1, MP2
     - PMOS 10 um by 2 um
     - tail 2 I0
   * - ref_buffer
     - sink MD
     - NMOS 20 um by 1 um, 2 fingers
     - up to 35 uA
   * - ref_buffer
     - Miller CC, RZ
     - cap_cmim 2.4 pF, rppd 1 um by 60 um
     - RZ 15.5 kOhm at typ

VCTRL spans 1.10 V to 3.07 V, and datasheet section 4 gives each word's
span. Both loops are judged at four word sets: the words for 1.10 V and for
3.07 V, and the words of least and most load on SUM (note 3.13). The table
gives the least margin of each loop over those sets in the .ci/run of
5728b00 (extracted core, every other block on its schematic).

.. list-table::
   :header-rows: 1

   * - Loop
     - typ
     - slow
     - fast
     - Bench
   * - Summing loop, cubic mode
     - 57.8 deg, 1.74 MHz
     - 62.2 deg, 1.84 MHz
     - 63.0 deg, 1.62 MHz
     - pm_sum
   * - Summing loop, fourth-order mode
     - 58.2 deg
     - 62.6 deg
     - 63.9 deg
     - pm_sum4
   * - Reference loop
     - 72.8 deg, 1.10 V words
     - 78.4 deg, 1.10 V words
     - 66.2 deg, most load
     - loops

The summing loop's least margin lies at the least-load words at every
corner. Two items are open: the offset between SUM and DUMP shortens the
fine steps (note 3.15), and VSUM settles late on slow (note 4.13,
signoff/pending). The block benches summer_dc.sp, summer_loop.sp,
summer_settle.sp and summer_noise.sp run the summer with stand-in term
currents.

3.1 Mid-scale output at 3.06 V
------------------------------

The first summer put VOUT at 3.06 V with every word at mid-scale. The sink
fingers were 6.9 um wide against a 2 um diode. Equal fingers, with the ratio
set in the degeneration resistors, bring VOUT to 2.09 V with stand-in term
currents (summer_dc bench).

3.2 T3 ladder inputs above 2.3 V
--------------------------------

The T3 pair fed 20.6 uA into a 52.5 kOhm ladder, which put its input at
2.28 V at typical and about 2.5 V at slow (summer_dc bench). A sink on each T3 line ahead of the
ladders takes part of the common mode. Note 4.1 sizes these sinks
at 2.6 I0.

3.3 Output noise of the summer
------------------------------

The sinks copy the IBSUM diode about eleven times into SUM, and the first cut
gave 1.95 mV rms from 10 Hz to 100 kHz. Degeneration of 0.48 V in rppd on the
diode and every sink, a larger input pair and a low-gm mirror brought the
summer alone to 0.50 mV rms. These figures come from a .noise run of the
summer with stand-in term currents that is not kept in the project; the
noise bench gives the whole macro.

3.4 A bent rppd with the wrong ratio
------------------------------------

A wide rppd with 15 bends gave a ratio of 5.9 instead of 6.8, because the
model adds bend length in proportion to width. The sink widths are solved with
the bend term included.

3.5 Summer operating point at slow
----------------------------------

After the degeneration change the summer_dc bench's operating point failed
at slow, and one pseudo-transient run did not end within 15 minutes. The
stand-in term currents had no compliance. .nodeset on VOUT, SUM and DUMP
fixed the block bench.

3.6 Power-down current taken too early
--------------------------------------

The summer's power-down current read +30 nA from .op and -26 nA at 5 us of a
transient, because SUM and DUMP float and take about 200 us to settle. The
summer_dc bench averages from 250 us to 300 us.

3.7 Cascode at the edge of saturation
-------------------------------------

Once the mirror grew to 4 um by 16 um, the diode-side PMOS cascode of the
summing amplifier had only 0.12 V at fast (summer_dc bench). CASP was raised
to 0.6 V and the CASN margin cut to 0.18 V.

3.8 Summing loop too slow
-------------------------

A first Miller capacitor of 3.75 pF put the crossover at 49 kHz (summing
loop-gain block deck, replaced), too slow for the 10 us settling budget. It
was cut to 0.75 pF, which gave 198 kHz at typical in the pm_sum bench.
Note 3.9 cuts it to 0.45 pF.

3.9 Summing node still moving at the release
--------------------------------------------

At 61 C on slow the summing node settled with a 1.46 us time constant after
the core's currents had settled, so it was still 16.4 mV high 14 us after EN
(a transient of the core, summer and buffer on their schematics). At the
words there the ladders set a noise gain of 46, not the 20 of the plan, and
the loop crossed over at 109 kHz. The reference buffer, the sinks' bias and
the ladder switches were not the cause. The input pair is now 80 um by 2 um
in eight fingers in weak inversion, the tail carries 3 I0, and the Miller
capacitor is 0.45 pF.

3.10 Phase margin lost at other words
-------------------------------------

The faster amplifier alone gave 48.7 degrees at 3.07 V on typical, because
the ladders and the input pair put a pole near 1.8 MHz on SUM (summer_loop
bench). A 0.1 pF phase-lead capacitor from RFB to SUM fixed the range-end
words but left 19 to 46 degrees at other valid words, since the noise gain
runs from about 3 to 48 with the words. CF is 0.5 pF, which gives 55 to
79 degrees at the extreme word sets on slow and fast, and raises the slowest
closed-loop time constant at the typical words from 0.49 us to 0.66 us.
Note 3.14 raises CF to 0.6 pF.

3.11 Hold resistor without an operating point
---------------------------------------------

R_H drawn as one rhigh unit 680 um long made the operating point fail at
slow. R_H is four units of 1 um by 170 um in series (1.006 MOhm, sh_step
bench). The summer_settle bench takes a transient operating point of 800 us,
because R_H and 40 pF need about 20 time constants.

3.12 Amplifier gain at the top of the range
-------------------------------------------

The 3 I0 tail cut the amplifier's open-loop gain at 3.07 V on typical from
97 dB to 89 dB (summer_loop bench), still above the 80 dB that the summing
path needs.

3.13 Phase margin taken at well-damped words
--------------------------------------------

The pm_sum and loops benches ran only the typical words moved to VCTRL of
1.10 V and 3.07 V, which load SUM with 4.1/R to 5.8/R, R being the ladders'
52 kOhm unit. The ladder inputs are current sources, so each ladder is a
two-terminal network between SUM and DUMP whose conductance follows the
bits. It runs from zero, with every word at code 0 and no leg between the
two nodes, to 7.0/R with codes 85 or 171 in every word. At zero load the
summing loop runs at a noise gain of one and crosses over highest. Both
benches now also run the word sets of least and most load whose VCTRL,
predicted from the word gains at the corner, stays 20 mV inside the output
range, and report the worst margin over all four word sets. The table gives
the summing loop's margin at each word set, with the least and most load's
words C0 to C3, load and VCTRL (signoff sim of pm_sum at each corner,
extracted core with one device
for each finger; the signoff run of datasheet section 5 gives the same
margins on the merged netlist of note 7.1).

.. list-table::
   :header-rows: 1

   * - Word set
     - slow
     - typ
     - fast
   * - VCTRL 1.10 V
     - 102.2 deg
     - 107.9 deg
     - 109.8 deg
   * - VCTRL 3.07 V
     - 118.1 deg
     - 117.9 deg
     - 109.0 deg
   * - Least load
     - 59.9 deg, 0 0 0 0, 0/R, 2.89 V
     - 55.4 deg, 0 0 0 0, 0/R, 2.01 V
     - 62.9 deg, 0 224 0 0, 0.66/R, 1.28 V
   * - Most load
     - 122.6 deg, 85 85 85 85, 7.0/R
     - 114.2 deg, 85 85 85 85, 7.0/R
     - 106.0 deg, 171 85 85 85, 7.0/R

Every corner holds the 55 degree row, so the compensation of note 3.10 was
left as it is, but the typical corner keeps only 0.4 degree at zero load.
The reference buffer's loop sees the same ladders on DUMP and gives its
least margin at the most-load words on fast, 60.2 degrees against 60.5 at
1.10 V (signoff sim of loops, extracted core). The 10-bit ladders
cut both margins, which notes 3.14 and 3.16 restore.

3.14 Zero-load margin lost to the longer ladders
------------------------------------------------

The 10-bit ladders and the T4 pair cut the summing loop's margin at zero load
(every word at code 0) from 55.5 to 53.8 degrees at typical, because every
P-side ladder at code 0 hangs its resistors and switches on SUM and the T4P
ladder now adds one more. The 10-bit ladders alone gave 54.9 degrees. Moving
the switches' shared drain to SUM and DUMP gained less than 0.1 degree, so
junction area was not the cause. CF was raised from 0.5 pF to 0.6 pF, which
gives 57.8 degrees at typical and 62.2 degrees at slow at zero load, and
81.6 degrees against 86.5 before at the words that put VSUM at 3.07 V
(summer_loop bench, schematic, stand-in terms, typical and a copy with the
slow corner's libraries at -30 C). The larger ladders and CF slow the
summing node by about 0.5 us. At 3.07 V it now settles to 0.5 mV 10.0 us
after EN at typical and 10.4 us at 61 C on slow, against 9.5 us and 9.9 us
before and the 12 us of the wake-up budget (summer_settle bench, schematic,
the slow run a copy with the slow corner's libraries).

3.15 Fine steps short by the amplifier's offset
-----------------------------------------------

A fine step at code 128 came out well short of a quarter of the word's mean
weight: 1.30 mV against 1.46 mV for C0, 0.80 mV against 1.12 mV for C2 and
0.33 mV against 0.65 mV for C4 (summer_dc bench, schematic, typical). The
ladder is not the cause. SUM sits 124 uV below DUMP, and a code change moves
the conductance of each ladder between the two nodes, so each ladder adds
R_F times the change of conductance times that offset. From fine code 0 to 3
at code 128 that is 0.50/R for each ladder, 0.49 mV at VCTRL, which the three
fine steps share. The same error was present at every 8-bit code, where it is
a smaller part of the step. It is not yet fixed. The offset must fall, or the
trim must judge its candidate words by simulation rather than by the affine
model, before the fine bits give their full resolution.

3.16 Reference loop margin lost to the DUMP load
------------------------------------------------

With the 10-bit ladders the reference buffer's loop fell to 53.0 degrees at
the most-load words (8.56/R) and 53.6 degrees at the 1.10 V words on fast,
against 60.2 degrees with the 8-bit ladders (note 3.13, signoff sim of
loops, fast, extracted core). The buffer's Miller loop crosses over near
1.5 MHz, set by the input pair and CC (2.4 pF), and its second pole is MD's
transconductance over the load on DUMP. An AC probe of DUMP with the buffer replaced by an ideal hold (not
kept in the project, fast, extracted core) gives 12.2 pF at 1 MHz at the
most-load words, 11.4 pF at the 1.10 V words and 7.5 pF at the least-load
words. That load is the ladders' switches and resistors behind DUMP, and in
the cubic mode the T4N ladder adds all its legs. MD carries 17.8 uA there
with 0.20 mS, so the pole sat near 2.7 MHz. RZ was 2.6 kOhm, below MD's
1/gm of about 5 kOhm, so its zero was still in the right half plane.

RZ is now an rppd of 1 um by 60 um (15.5 kOhm at typical, 13.9 kOhm to
17.0 kOhm over the resistor corners), which puts a left-half-plane zero
near 6 MHz. CC, MD and the bias are unchanged, and the crossover moves by
less than 0.1 MHz. The table gives the reference loop's margin at each word
set before and after (signoff sim of loops at each corner, extracted core).

.. list-table::
   :header-rows: 1

   * - Word set
     - slow
     - typ
     - fast
   * - VCTRL 1.10 V
     - 60.3 to 78.4 deg
     - 57.5 to 72.8 deg
     - 53.6 to 66.8 deg
   * - VCTRL 3.07 V
     - 64.2 to 82.6 deg
     - 60.3 to 76.0 deg
     - 57.0 to 70.6 deg
   * - Least load
     - 70.0 to 89.8 deg
     - 66.9 to 83.9 deg
     - 60.8 to 75.2 deg
   * - Most load
     - 61.7 to 79.9 deg
     - 58.1 to 73.5 deg
     - 53.0 to 66.2 deg

The fourth-order mode gives 72.1 degrees at least, at its most-load words
of 11.0/R (loopgain.py loops --order 4, fast, schematic). Nothing else
moved. The summing loop's worst margin goes from 62.1 to 63.0 degrees on
fast and from 57.7 to 57.8 degrees on typical (signoff sim of pm_sum,
extracted core), and the summer_loop bench gives 83.1 degrees against 81.6
at 3.07 V and 57.9 against 57.8 at zero load (schematic, typical). In the
summer_settle bench (schematic, typical), VSUM settles to 0.5 mV 10.02 us
after EN as before, and DUMP settles to 0.5 mV in 3.12 us against 3.15 us.

4 Whole macro
=============

4.0 As built
------------

abicheb (spice/abicheb.spice) joins the two level shifters, tgen_core, the
summer and sh_buffer, with estimated wire loads between them. abicheb_core
brings each of the six feedback loops out as an output and a sense pin,
which abicheb joins by wires, so that a loop-gain bench can open one loop
at a time. Every macro bench simulates tgen_core as extracted, with its
fingers merged back (note 7.1), and every other block on its schematic. The
trim runs at each corner and mismatch sample: block sweeps from 75 C down
(note 4.2), X0 passes, the exchange fit in 10-bit codes and up to three
final sweeps (note 8.4). The wake bench runs the macro with the sequencer in
d_cosim over two bursts and a reset.

The main figures of the macro in the .ci/run of 5728b00 (extracted core,
cubic mode unless stated) are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Bench
   * - Synthesis error after trim
     - 1.84 mV
     - 0.78 mV
     - 1.52 mV
     - trim
   * - Synthesis error, worst of ten mismatch samples
     - 15.68 mV
     -
     -
     - trim
   * - Settled VCTRL with the sequencer acting
     - 1.27 mV
     - 0.96 mV
     - 11.41 mV
     - wake
   * - Wake-up
     - 16.53 us
     - 18.91 us
     - 16.52 us
     - wake
   * - Wake-up at -9 C and 61 C
     -
     - 16.54 us, 19.21 us
     -
     - wake
   * - VDDA current, active
     - 199.3 uA
     -
     -
     - wake
   * - VDDA current, active, M4 high
     - 227.6 uA
     -
     -
     - wake4
   * - VDDA current, power-down
     - 0.67 nA
     -
     -
     - wake
   * - Output noise, 10 Hz to 100 kHz
     - 1.44 mV rms
     -
     -
     - noise

4.1 T3 common mode lower than planned
-------------------------------------

The first whole-macro run put VCTRL at 3.26 V with mid-scale words, against
about 2.1 V planned. The T3 pair carries 5.25 I0 of common mode per side, not
the 6.66 I0 for which the T3 sinks (4 I0) had been sized, so too little
current reached SUM and the summing loop sat at its rail. The T3 sinks are now
2.6 I0, and mid-scale words give 2.28 V at typical (an operating point of
the trim bench's deck at mid-scale words).

4.2 Temperature sweeps that would not converge
----------------------------------------------

A DC sweep of the whole macro from -30 C upwards needed gmin stepping at
every point and took over 10 minutes for three points. The operating point
converges in about 15 s at 75 C, and each colder point then converges from
its neighbour, so every sweep now runs from 75 C down to -30 C. A sweep of
22 points takes about 15 s.

4.3 Wake bench without an operating point
-----------------------------------------

With EN low and HOLD high at time zero, every bias is off and VCTRL has no DC
path, and the operating point failed even with source stepping. The wake
bench now ramps VDDA, VDDD and VREF from zero in 1 us and starts the
transient from zero, as a real power-up does.

4.4 Collector-emitter voltage during wake-up
--------------------------------------------

The wake bench at typical shows 1.44 V across a quad transistor of the
squarer (collector cn, emitter e1) for about 1 us, 6 us after EN rises,
while the tails are still coming up and the collector cascode is already
biased. Every DC figure stays below 0.83 V. This is listed as open. The row
hbt_vce_wake judges it now, and the .ci/run of 5728b00 gives at most
1.09 V (slow, extracted core).

4.5 Synthesis error over mismatch, first attempt
------------------------------------------------

The first cut misses the synthesis error over ten fixed-seed mismatch samples
at typical (trim bench, schematic). Seven samples fail the block runs because
a sweep comes within 0.1 V of the output range, and the other three give
16.7 mV, 27.3 mV and 36.7 mV. The kit's npn13G2 mismatch model spreads equal
devices widely (four at one VBE gave current ratios of 0.80 to 1.16), which
moves the sensor's x by up to 0.5 and gives each Gilbert quad an offset. A
quad offset multiplies (1 - w^2), which is quartic in x, so no word removes
it. MOS mismatch alone moved x by less than 0.05. The fix needs larger or
parallel quad devices, or a sensor whose ratio does not rest on single
transistors, and the trim's block runs must follow an offset x. This is the
first of the attempts that the row needs before it can be called out of
reach. The third attempt (note 4.5.5) meets the row.

4.5.1 Synthesis error over mismatch, second attempt
---------------------------------------------------

With Q1 and Q2 of 4 and 32 unit instances and the X0 word, the fixed seeds at
typical run their block sweeps without clipping (trim bench over ten seeds,
extracted core, signoff run). In the nine samples that finished, X0 brings
the zero of x within -0.0044 to +0.0015, and the synthesis error after trim
lies between 15.1 mV and 43.9 mV, two samples missing the 30 mV row
(33.7 mV and 43.9 mV). The tenth ran into the bench's time limit (note
4.5.2). The same seeds draw other values on the schematic, where the ten
samples gave 11.4 mV to 29.4 mV. The error that is left comes from the
Gilbert quads, which are still single devices: a quad offset multiplies
(1 - w^2), which is quartic in x. The next attempt builds the quads from unit
instances. Without X0 the same seeds give 235 mV to 713 mV with the typical
words (untrimmed_error_mv). Note 4.5.5 gives that attempt.

4.5.2 A correction point that did not converge
----------------------------------------------

On the extracted core the final sweep at the trimmed words found no
operating point at 75 C, and after the fix below the C0 correction point at
25 C ran into the bench's time limit in one mismatch sample. Each trim deck
that starts away from mid-scale words now solves the mid-scale point first at
the temperature where its analysis starts, and moves the words from there.
Note 7.2 replaces this warm start with nodesets of the bench's last
solution.

4.5.3 Misses outside CI
-----------------------

make crossings shows that the C0 range keeps its 1.49 V span but moves by up
to 25 mV, from 1.295 V to 2.785 V on ss with bcs passives to 1.329 V to
2.818 V on ff with wcs passives (summer_dc, schematic). The span was set
from typical alone. make vref leaves the zero of x at 0.0081 at VREF 1.212 V
on slow, just past the 0.008 of the x_offset row, because the X0 step is
1.6 % short of 1/64 and the code lands near a half step (trim bench,
schematic). The C0 range is listed in signoff/pending. The offset at VREF
1.212 V came from the uneven steps of note 4.5.6, and after that fix make
vref leaves -0.0063 to +0.0033 at both ends of the reference at every corner.

4.5.4 Fit test bound with the wider constant span
-------------------------------------------------

With C0 spanning 1.5 V instead of 1.2 V, a C0 step is 5.86 mV, and a 3 mV
model offset is half a step. The fit test that holds a 10 mV fourth-order
residual within 10 mV plus half a C0 step after the C0 correction then fails
at 13.6 mV, and a search over a reach of up to four codes finds no better
integer words, so the bound itself cannot be met with these spans. The test
stays in as an expected failure and a listed miss. A second test holds the
purpose of the correction, that it does not double the residual (below
15 mV at offsets of -3, 0 and +3 mV).

4.5.5 Synthesis error over mismatch, third attempt
--------------------------------------------------

Each log diode and quad device of both Gilbert cells is now four separate
unit instances (24 npn13G2 a cell instead of 6), placed in two cross-coupled
rows of 26 with dummies at the ends, because the kit draws the npn13G2
mismatch for each instance. Over the ten fixed seeds at typical on the
extracted core, eight samples give 6.5 mV to 27.2 mV after trim (signoff sim
of the trim bench over ten samples, before the two fixes below), all within
the 30 mV row. Two samples gave no figure. In one, the block deck found no
operating point at 75 C after the words moved from mid-scale, and the same
deck converged with 400 Newton iterations in place of the default 100 and
50. Those limits made every sweep about 2.5 times slower (82 s against
205 s for one final sweep), so a trim deck that fails now runs once more
with them. In the other, X0 moved from code 39
(+0.0082) to 40 (-0.0105) and the bench stopped, because the DAC's step
there is 0.0187 instead of 0.0154. The trim now keeps the code with the
smaller offset, and that sample then misses the x_offset row by 0.0002,
which is listed. In the next whole run the same sample found no operating
point for the C0 correction point when it started at 25 C, twice. That point
is now reached by a short sweep down from 75 C, and the sample gives
22.8 mV after trim (a rerun of the trim in that sample's run folder). The ten
seeds then lie between 6.0 mV and 27.2 mV. Note 4.5.6 meets the
x_offset_mismatch row with an X0 DAC of equal fingers.

4.5.6 X0 DAC steps
------------------

The x_offset row leaves the trim less than 0.0003 in x beyond half a step,
because one X0 step is 0.0154 at typical. A step wider than 0.016 can leave
both neighbouring codes outside the 0.008 of the row, as seed 6 of note
4.5.5 did. The x0_steps bench measures the T1 pair of the core alone at
22.5 C for every code (make x0-steps, schematic). On the DAC of note 1.15
the steps alternated at nominal, about 0.1 LSB short where the LSB switches
on and up to 0.112 LSB wide where it switches off (x0_steps on that
netlist), because the LSB unit, a single 1 um finger, carried 8 % less than
half of bit 1, whose fingers are 2 um wide. A trial in which every bit's drain was held by its own
cascode, so that the dumped half no longer sat at VDDA, left the steps as
they were (a modified netlist, not kept), so the drain bias of note 1.15 was
not the cause. Every bit is now built from the same 1 um by 16 um finger, MX5
as four parts of eight fingers and MX4 as two, in a row of their own. The
nominal widest step is now 0.033 LSB, at the end of the range where the T1
pair bends, and the MSB step is exact. The larger bits' own mismatch
remains, 0.10 to 0.43 LSB for the widest step over ten samples of the core
alone. Larger units would halve it, but they would load vncx with four times
the gate capacitance and slow the core's start, whose settling is already
open (signoff/pending). Over the ten fixed seeds at typical on the extracted
core, X0 brings the zero of x within -0.0063 to +0.0053 and the synthesis
error after trim lies between 6.9 mV and 24.6 mV (signoff sim of the trim
bench over ten samples), so the x_offset_mismatch row is met. The extracted
core's instances are ordered anew, so these samples draw other values than
those of note 4.5.5. At the three corners the trim leaves -0.0048, +0.0010
and -0.0049 (typ, slow, fast; signoff sim of the trim bench, extracted core).
The signoff run of 2b5548d gives the same figures.

4.5.7 A step deck that lost its loop counter
--------------------------------------------

The first x0_steps deck set its own temperature with an option, which
signoff refuses, so 22.5 C is now the row's condition. Its loop counter was
made after the first operating point and lived in that analysis's plot, so
ngspice no longer found it once the next point made a plot of its own, and
the deck stopped. The counter is now made in the const plot, which every
later plot reads through.

4.6 Release step at the top of the range on slow
------------------------------------------------

At 61 C on slow, where VCTRL sits at 3.04 V, the held value was good to
0.1 mV over the power-down, but VCTRL jumped 13.8 mV within 0.5 us of the
release and settled back within 5 us (wake bench, schematic). The buffer
output was 17.9 mV high at the release while the switch gates moved cleanly,
so the step was the unsettled summing node of note 3.9 and not charge
injection. With the faster summing loop and R_H the same transient gives
0.02 mV.

4.7 A new port that the netlist left out
----------------------------------------

The sense ports added to ptat_sensor and ref_buffer for the loop benches did
not reach the netlist. xschem takes the port order of a schematic from its
symbol, and make_symbol does not overwrite an existing symbol. The symbols
were deleted and made again, and the Makefile now rebuilds a netlist when its
symbol changes.

4.8 Extracted core that starts late
-----------------------------------

With tgen_core extracted from its layout, the wake bench gave a wake-up of
20.2 us, 24.2 us and 20.7 us at typ, slow and fast, a release step of
14.8 mV at typical, and 1.78 V across an npn13G2 during wake-up. VSUM was
still 0.79 V from its final value at the release at typical. The same
benches on the core's schematic give 16.5 us, at most 1.5 mV and 1.03 V
(signoff sim of the wake bench at every corner). The 10.9 pF of wiring that
the extraction adds slows the core's start after EN, whose bias lines run
at microamps. Notes 1.17 and 1.18 mend the start and the collector voltage,
and the macro's rows now run on the extracted core.

4.9 Output noise of the 5 uA core
---------------------------------

The noise bench gives 1.43 mV rms at VCTRL from 10 Hz to 100 kHz at typical
and 3.17 mV rms at the buffer output, 1.38 mV of it from the sensor
(schematic). The budget of 1.0 mV at the buffer output needs a core of 15 uA
or more with degenerated copies, which the set-aside redesign of notes 1.6
to 1.11 tried. R_H already brings the host's reference to 0.13 mV rms at
VCTRL, inside its 0.30 mV line, so the sensor has no VREF filter.

4.10 Wake transient that stopped at -9 C on typ
-----------------------------------------------

`make plots` runs the wake bench at typ, which also takes the range-end rows
to typ, and the transient at -9 C on typ stopped 0.5 us in with a time
reversal in the Icarus co-simulation of d_cosim (signoff sim of the wake
bench, extracted core), where ngspice stepped back past a time the sequencer
had already reached. The same bench at -9 C on slow, which CI runs, finishes.
It is not mended yet, and the plot needs only the run at 27 C.

4.11 Curves that the macro cannot produce
-----------------------------------------

`make fit` took a curve from 0.90 V to 3.30 V and printed words, although
VCTRL reaches only 1.10 V to 3.07 V, and it fitted a curve that stopped at
20 C and extrapolated the cubic to 75 C. A constant out of reach was refused
only as a list of fitted words, a garbled response file stopped with a numpy
message, and `make typ` trimmed against table1 whatever CURVE named. The fit
checked only that the words fell inside 0 to 255, and the readers converted
whole columns at once. The fit now refuses a curve that does not run from
-30 C to 75 C and a curve or fitted cubic that leaves the output range. A
word out of range is named with the code and Chebyshev coefficient it would
need and the span of its codes. Curves, responses and words files are read
line by line, and a line that cannot be read is refused with its file and
line number. `make typ` passes CURVE to the trim bench, which gives 6.83 mV
for table1 and 5.35 mV for the second test curve, varactor_low (make typ,
trim bench at typical, schematic).

4.12 A comparison that ngspice wrote to a file
----------------------------------------------

The first level_shift deck compared its margin copy's outputs with < and >
in let lines. ngspice's control language takes those as redirections, so
the deck wrote files named after the right-hand side and the test vectors
were never made. The deck now uses lt and gt. Its margin search stepped VDDD
down by 10 mV with one transient each, which took 4.5 minutes at typical,
and a bisection now finds the same supply to 10 mV in eight transients.

4.13 Summing amplifier driven to its rails at wake-up
-----------------------------------------------------

At typical VSUM sits at the lower rail from 4.6 us to 6.2 us after EN and at
the upper rail from 6.5 us to 7.9 us after EN, on the first burst and on a
later one alike, and the buffer output follows it to 0.66 V above its final
value 8.3 us after EN (wake bench at typ, extracted core, and a rerun of its
transient that also saved the core's outputs and bias lines, not kept). The
cause is the order in which the core's bias lines come up. The NMOS cascode
bias VNC reaches half its value only about 4 us after EN, and until then the
diode branch of NGP cannot sink, so the PTAT copies charge NGP to VDDA from
2.6 us to 4.3 us after EN. NGP carries about 2400 um2 of gate, the Gilbert
cells' tails among them, and needs until 5.8 us to come back within 10 % of
its 0.74 V. The term pairs swing with it, first far above and then below
their final values. IBSUM, which biases the summing amplifier and the
common-mode sinks on SUM, is within 10 % of its final value 4.2 us after EN,
so the amplifier is already running and the unbalanced current at SUM drives
it into one rail and then the other.

The term lines are within 1 mV of final 8.4 us to 10.0 us after EN and
within 0.1 mV by 11.5 us, so the rest of the wake-up is the summing loop's
own recovery. VSUM leaves the upper rail 1.16 V from its final value and
settles with the loop's closed-loop time constant, 0.67 us at the typical
words (note 3.10). It is 10.9 mV from final 11 us after EN, 0.51 mV at
13 us and 0.13 mV at the release 14 us after EN, where the buffer output is
0.14 mV from final. On slow the core's own outputs settle about 13 us after
EN (signoff/pending), and the signoff run gives VSUM 3.4 mV from final at
the release there. The slow transient was not rerun with the extra nodes.
The fix belongs to the next revision of the core, and no circuit has been
changed for it.

4.14 A C0 correction that the search could not follow
-----------------------------------------------------

With the merged netlist of note 7.1, mismatch sample 8 of the ten fixed
seeds gave 33.77 mV after trim against the 30 mV row, with the error below
the target at every temperature (signoff run of e15f929, extracted core).
Its zero of x lay 0.23 from 22.5 C, and the affine model, taken at mid-scale
words, put VCTRL 34.3 mV above the correction point at the fitted words. The
correction moved the model by that much, but the search then looked only
one code around the old words, and one C0 code is 5.9 mV, so it left a
model error of 38.1 mV. The trim now fits the words again after the
correction, which gives C0 = 109 instead of 104 and a model error of
14.4 mV for that sample, about 15.5 mV once the final sweep's own shape is
added (words applied to that sample's final sweep by its block gains). The
correction is still taken against the model (design review, R4), so a
residual that no cubic removes is not doubled.

4.15 An exchange that did not stop on an exact fit
--------------------------------------------------

The six-point exchange of the five-word trim, on an ideal response whose
target lay exactly at integer 10-bit codes, ran its 100 iterations and
refused the fit (fit test of the five-word trim, model). The fitted level
was zero, and the stop test allowed only 1e-15 V above it, while the
round-off of values near 2 V is a few times larger, so no reference passed.
The four-word fits had passed only because their round-off happened to be
smaller. The stop test now allows 1e-12 of the largest value above the level.

5 Drawn core
============

5.0 As built
------------

layout/tgen_core.tcl draws tgen_core in Magic from the joined schematic
netlist, so every size and net comes from the schematics. The MOS devices
come from Magic's generator and the rppd and cap_cmim from the kit's
PCells. Devices sit in rows from the bottom up, and each row has a routing
channel of its own below it. Straps run vertically on Metal2, tracks
horizontally on Metal3, and the risers that join a net's channels run on
Metal4 in a spine left of the rows, where every row starts. The 4 Q1 units
sit in common centroid among the 32 Q2 units of a 6 x 6 array. The Gilbert
cells' units sit in two cross-coupled rows with dummies at the ends, and
the X0 DAC's 65 equal fingers are spread over four rows beside R_R.
Every dummy npn13G2 has all its terminals on VSS.

The core's figures in the .ci/run of 5728b00 (signoff/tgen_core.toml on
Magic's own extraction) are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Area
     - 229,503 um2, 463.0 um by 495.7 um
   * - Wiring capacitance
     - 17.6 pF
   * - DRC in the kit's deck
     - no violation
   * - LVS
     - 327 devices and 28 ports match
   * - Start-up ratio, typ, slow and fast
     - 1.000
   * - Planted fault layout_unlabelled_stripe
     - caught by LVS

Magic extracts 812 devices, 587 of them MOS fingers and 100 of them dummy
npn13G2 units (datasheet section 12). The macro's configuration simulates
that extraction with each device's fingers merged back into the
schematic's devices and the shorted dummies left out (note 7.1).

5.1 Last stripe without a strap
-------------------------------

Magic's MOS generator labels no terminal on the last stripe of a device with
an even finger count, so the first drawing left one drain without its strap
and LVS failed. The script now takes the stripes as symmetric about the
device's centre. The same slip is kept as the planted layout fault
(layout_unlabelled_stripe).

5.2 Select spacing at the guard ring
------------------------------------

With a guard ring and gate contacts at the bottom, the ring's pSD sat 0.22 um
from the thick-oxide gates, and the kit's deck reported 407 errors of rules
pSD.i, pSD.i1, pSD.j and pSD.j1. The generator call now sets diff_gate_space
to 0.27 um.

5.3 Gate contact pads below the minimum metal area
--------------------------------------------------

The 0.5 um pad of a gate contact and its via broke rule M1.d. The pad now
reaches further down.

5.4 MOS from the kit's PCells
-----------------------------

IHP's KLayout MOS PCells draw no gate contact and no body tie, so the MOS
devices come from Magic's generator, whose w is per finger while the
schematic's w is the total. rppd and cap_cmim come from the PCells.

5.5 Straps across the npn13G2 emitter pad
-----------------------------------------

The kit's npn13G2 cell has a Metal2 emitter pad across its base and collector
bars, so a strap from an upper unit cannot pass a lower one. The bars are
carried sideways on Metal1, and each npn row has a routing channel of its
own.

5.6 Magic's exit status
-----------------------

Magic exits with 0 after an error in its Tcl script, so a broken drawing
looked built. The Makefile runs it without standard input and fails on any
line of its log that starts with Error.

5.7 A script procedure that hid a Magic command
-----------------------------------------------

A procedure of the script named units hid Magic's own command of that name,
which the MOS generator calls, so every generator call failed and the MOS
cells came out empty. The procedure was renamed.

5.8 Two rows on one channel
---------------------------

Mirroring every other row so that two rows share a routing channel made the
core 436 um by 495 um, but the straps of both rows met inside the channel
(34 errors of rule M2.b and one of V2.b) and extraction hung. Every row keeps
a channel of its own.

5.9 Wells of PMOS with their own body
-------------------------------------

The generator's NWell reaches 0.77 um past the cell outline, so the wells of
neighbouring PMOS merge at the 1.2 um device gap. A PMOS whose body is not
on VDDA is now placed 3.5 um from its neighbours.

5.10 Wiring capacitance across empty rows
-----------------------------------------

With the rows centred on the widest one, every track with a riser ran across
the empty space beside the 62 um wide npn array, and the core carried
13.3 pF of wiring capacitance. Rows now start at the riser spine, which gives
10.9 pF (pex of signoff).

5.11 Trimmed widths rounded by the generator
--------------------------------------------

The generator rounds each finger to 10 nm, so the MSB unit of the X0 DAC,
trimmed to 31.94 um in 16 fingers, was drawn 32 um wide, and LVS's tolerance
of 1 % hid the loss. Such a device is drawn in two parts, 15 fingers of
2.00 um and one of 1.94 um, which LVS merges back. Since note 4.5.6 no device
of the core needs this, but the script keeps it for any width that does not
divide into whole fingers.

5.12 Dummy units in the operating point
---------------------------------------

The 76 dummy npn13G2 units, all terminals on VSS, are named in
singular-matrix warnings at the first operating point at 75 C, and dynamic
gmin stepping clears them every time. A trim deck of the extracted core
took 72 s against 28 s on the schematic, most of it from the 501 MOS
fingers that Magic extracts one by one. No other connection of a dummy
passes LVS, so the dummies stay in the layout. The merged netlist of note
7.1 leaves them out, as LVS does.

5.13 Floating rppd bodies
-------------------------

Magic extracts each rppd body as a node of its own holding 5 fF to 55 fF,
which signoff ties to ground through 1e15 ohm (15 nodes). The drawing has
no such floating piece, so they are left as they are.

6 Model, sequencer bench and flow
=================================

6.0 As built
------------

abicheb_seq (rtl/abicheb_seq.sv) is a five-state machine (OFF, SETTLE, ON,
STOP and HELD) on a 1 MHz clock, with a two-stage wake synchroniser and
outputs en, hold and ready. A later burst releases the hold SETTLE_CYCLES
(14) after en rises, and the first burst after reset releases with en and
sets ready after FIRST_CYCLES (400), while the buffer charges the hold node
through R_H. With quiet high a burst sets hold REFRESH_CYCLES (200) after
ready and then powers the macro down in HELD, the first burst after reset
included. abicheb_model
(rtl/abicheb_model.sv) gives VCTRL as an affine function of the words on
Chebyshev terms of one affine x, with drift terms for the pairs' common
mode, first-order settling of the summing node and the buffer, and R_H into
the hold capacitor. The model bench takes every parameter at its corner
from the transistor runs, and the seq bench runs the sequencer with the
model in Verilator and Icarus. flow/flow.py takes the sequencer through
the kit's stock OpenROAD flow and times it at the slow and fast Liberty
corners with a 5 % derate.

The figures of these benches are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Model against the transistors, typ
     - 6.60 mV
     - model, .ci/run of 5728b00, extracted core
   * - The same at slow and fast, reported
     - 3.51 mV, 12.09 mV
     - model, .ci/run of 5728b00, extracted core
   * - The same with M4 high, typ
     - 9.83 mV
     - model4, .ci/run of 5728b00, extracted core
   * - Bench failures in Verilator and Icarus, unknown outputs after reset
     - 0, 0, 0
     - seq, .ci/run of fcbd134
   * - Cells placed, route violations
     - 132, 0
     - flow, .ci/run of fcbd134
   * - Worst setup and hold slack, slow and fast
     - 798.3 ns, 0.126 ns
     - flow, .ci/run of fcbd134

6.1 Model that missed the word-independent drift
------------------------------------------------

The first model tracked the transistors within 9.41 mV at typical against the
10 mV row (model bench, schematic). With every term word at mid-scale, VCTRL
still moved by 14 mV over temperature, because the term pairs' common mode
and their sinks do not cancel exactly, and the model had no term for it. A
drift of the summing node on T1 and T2 left 7.5 mV with a clear cubic shape,
and a third coefficient on T3 brought the drift from 14.1 mV to 0.7 mV and
the tracking error to 2.6 mV (model bench, extracted core).

6.2 Flow files in the kit's tree
--------------------------------

ORFS's parasitic extraction writes into the folder that make runs in, and
the flow's folder under FLOW_HOME is writable here, so a run with make -C in
that folder leaves files in the kit's tree. The script runs make -f on the
flow's Makefile from a folder under build/flow.

6.3 Unconstrained slack read as a number
----------------------------------------

With nothing constrained, OpenSTA prints a worst slack of INF, which
Python's float() accepts. The reader now refuses any slack that is not a
finite number.

6.4 Fillers that the router never saw
-------------------------------------

The stock flow places fillers after detailed routing, so the router's
violation count did not cover them. They are now placed before detailed
routing.

6.5 Synchroniser left out of reset, unseen by Icarus
----------------------------------------------------

Icarus takes the else branch of an if whose condition is unknown, so a wake
synchroniser left out of reset never brought an unknown to an output, and
the reset test passed with it (a trial patch on a copy, not kept). The
sequencer keeps its synchroniser in reset, and the reset test cannot see
this slip.

6.6 Quiet mode, and a state that Icarus would not assign
--------------------------------------------------------

The quiet input adds the state HELD to the sequencer. In the quiet mode a
burst sets hold REFRESH_CYCLES (200) after ready and enters HELD, which
clears en one cycle later and keeps ready until wake falls. The first burst
after reset does the same once its FIRST_CYCLES count has set ready. A first
version held that burst on the ready edge itself, but the refresh bench then
found VCTRL 2.58 mV short of the buffer output on slow, where R_H and the
hold capacitor are slowest (0.12 mV at typ), against the 0.5 mV row
(signoff sim of the refresh bench at commit 53c7aca, extracted core). With
the refresh after ready it is 0.093 mV on slow (.ci/run of fcbd134). With quiet low
the outputs match the previous sequencer on every cycle over 2 million
random input changes and about 207,000 releases with shortened counts (a
trial comparison in Icarus, not kept). The flow now places 132 cells
against 106 and still meets its rows (datasheet section 11).

The first version chose between HELD and ON with a conditional expression.
Verilator took it, but Icarus refused to assign it to the enumerated state
without a cast, so the seq bench stopped in its Icarus build. Both branches
are now written out with if and else.

A trial copy that passed through STOP on its way from HELD to OFF met every
quiet case of the first schedule, because each case kept wake low for at
least two sampled edges, so the extra cycle never delayed a new burst. The
bench now holds wake low for one sampled edge after a hold, and the next
burst must raise en on the edge after ready falls.

7 Continuous integration
========================

7.0 As built
------------

.ci/run installs the Python packages of requirements.txt, checks that
every tool is present, builds the netlists, the layout and the logic with
make all, and runs make test. That runs the tests of the fit, the benches,
the layout scripts and the document tables, then signoff run on
signoff/tgen_core.toml and signoff/abicheb.toml. Four measures keep the
macro's spec check short. Its benches simulate the merged extraction of
the core (note 7.1). Every deck after a bench's first starts from nodesets
of a solved state with the npn13G2 units flagged off (notes 7.2 and 7.3),
except the loop-gain decks at slow (note 7.5). The wake transient runs
with a step ceiling of 250 ns (note 7.4). The last whole run is given
below.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - Processor time
     - Verdict
   * - .ci/run on a clean clone of 5728b00, 8 cores
     - 2409 s
     - 203 min, 180 of them in the bench runs
     - SIGNOFF PASS, both configurations

The seven wake transients take 77 of the 180 processor minutes. The run
is 3 minutes over the 200 processor minutes at which it is aimed, which is
listed in signoff/pending.

Earlier runs took longer.
With the schematic core, the whole of .ci/run on a clean clone, with the
shared folder beside it and an empty HOME, took 1491 s on 8 cores, 1359 s of
it in the spec check of the macro. With the extracted core in every macro
bench, the last whole run on a clean clone took 83 minutes up to the end of
the macro's signoff run, 4501 s of it in the spec check and 468 s in the
faults, and stopped there on two misses that are mended since (the
correction point of note 4.5.5 and the start-up fault of note 1.19). Every
DC sweep of the extracted core runs about three times slower than on the
schematic, and the trim, wake and model benches each trim again at their
corner, so the run is far past the 30 minutes it aims at. This is listed in
signoff/pending. The critical path is the wake bench at the slow corner and
the two temperatures of the range ends, whose first block deck at slow fails
after about 15 minutes and converges on its second try. After the mends and
the X0 DAC change of note 4.5.6, the whole of .ci/run on a clean clone of
2b5548d took 4148 s and ended with SIGNOFF PASS for both configurations,
3590 s of it in the macro's spec check and 397 s in its faults, while a
wake run at slow outside CI shared the machine for its first 38 minutes.
The changes of notes 7.1 to 7.4 brought the whole of .ci/run on a clean
clone of 8d747ad to 1564 s and 127 processor minutes, with SIGNOFF PASS
for both configurations (datasheet section 13.1).

7.1 Fingers of the extracted core
---------------------------------

Magic extracts one device for each MOS finger, so the extracted core held
501 MOS devices and 84 shorted dummies where its schematic holds 162 MOS.
The three sweeps of the trim's first deck at typ took 111 s on that netlist
and 58 s on the same netlist with each device's fingers merged back into the
schematic's device (a rerun of the deck from the signoff run of 4ce3f3a, one
thread each, both on a loaded machine). layout/merge_fingers.py now writes
that netlist from Magic's extraction: every group of parallel fingers
becomes the schematic's own devices with their w, l, ng and m on the nets
that the layout connects, the wiring capacitance, resistors and npn13G2 units
stay as extracted, and shorted dummies are dropped as LVS drops them. A group
of fingers that matches no schematic device, or whose width differs by more
than 0.5 %, stops the build. The macro's configuration signs off on this
netlist. Its devices draw the mismatch of the schematic's devices, not of
single fingers, so the mismatch samples draw other values than before.

7.2 Operating points solved from scratch
----------------------------------------

Every DC analysis in ngspice starts again from initial junction voltages,
each npn13G2 at its critical base-emitter voltage, so every sweep of the
trim solved the macro's operating point from scratch. Newton's first attempt
on the core ran to NaN, and dynamic gmin stepping then took about 2,400
iterations (18 s on the merged netlist), while the 21 further points of a
5 K sweep took about 110 iterations together. The trim's warm start at
mid-scale words did not carry its solution into the next analysis.

Each deck now starts from the bench's last solution. Every circuit node gets
a .nodeset of that solution, the word pins and the ladders' switch drives are
moved to the deck's own words, and every npn13G2 is flagged off, which sets
only the first guess of its junctions. The operating point then takes about
15 iterations, at fast as at typ, and also after a 48-code step of a word.
Nodesets alone worked at typ only when the words had not moved, and never
at fast, even from the deck's own solution, because the npn13G2 junctions
still started at their critical voltage. Each word set now runs in a deck of
its own, because a second analysis in one deck starts from nodesets that
fight its moved words. The nodesets only start Newton's iteration, so a deck
converges to the same operating point as before.

7.3 Loop-gain benches that solved every operating point from scratch
--------------------------------------------------------------------

The pm_sum, pm_buf and loops benches solved 11 to 17 operating points of the
extracted core each, one for every word set they tried and one inside every
AC run, each through dynamic gmin stepping of 2,400 to 3,000 Newton
iterations. From the npn13G2 units' critical base-emitter voltage the direct
attempt failed even at the circuit's own solution, and a singular matrix
made each of its iterations reorder the whole matrix, so it cost more than
the stepping after it. Only the first operating point of a bench is now
solved from scratch, with noopiter. Every later analysis starts from
.nodeset values of a solution, with the word pins and the ladders' switch
drives set to its own bits and every npn13G2 unit flagged off, as in note
7.2, and keepopinfo gives VCTRL from the first AC run. At 20 points a decade
each crossing's phase lies within 0.05 degree of its value at 100 points a
decade. At slow the flagged start leaves the first matrix of these decks
singular and each operating point still needs gmin stepping, so pm_sum and
pm_buf take about five times the processor time there that they take at
typ and fast (datasheet section 13.1). On the extracted core with one device
for each finger the benches fell from 16.0, 5.7 and 5.2 processor minutes
(pm_sum at slow, typ and fast) to 2.1, 1.7 and 1.7 (signoff sim of each
bench with the least- and most-load word sets added), and the margins at
the range ends stayed within 0.1 degree. Note 7.5 drops the flags from these
benches again and starts the least- and most-load words from a power-up
transient.

7.4 Levers that did not pay
---------------------------

The runs below were made on the trim's first deck and on the wake transient
at typ, on the merged netlist, and none was kept.

- Block sweeps at the table's 14 temperatures. A DC sweep has one step, and
  the table's points lie 5 K and 10 K apart. A sweep in 15 K steps took
  10,895 Newton iterations for 8 points against 2,609 for 22 points in 5 K
  steps, because each wide step falls back to gmin stepping.
- Other ways out of a failed operating point. Spice3 gmin stepping in 10 or
  5 steps failed and fell through to source stepping (4,315 and 4,265
  iterations against 2,487 with dynamic gmin stepping). Source stepping alone
  failed after 35,653 iterations.
- Moving the words by a DC sweep of a ramp that drives the changed bits
  through behavioural sources, to stay on the converged solution. The
  ramp's first point, with the old words, already needed gmin stepping
  (3,147 iterations).
- One nested DC sweep over the word sets and temperature, so that each word
  set starts from the last solution of the one before. Each change of words
  between neighbouring points failed the continuation, and 23 points had
  needed gmin stepping when the run was stopped after 13 minutes, against
  about 2 minutes for the separate sweeps.
- Slower clock edges in the wake transient. The host clock's 5 ns edges set
  the step through the quiet stretches, about 30 points in each cycle. With
  20 ns edges the run took 26,406 points against 28,548. The step ceiling
  was raised from 50 ns to 250 ns instead (22,650 points, 1 us gave 22,618),
  which left every figure of the wake bench within 0.01 us and 0.01 mV.
- The host clock as a digital d_source in the wake transient, so that its
  edges set no analog breakpoints. Over the first 100 us at typ it took
  2,978 points against 5,235 and 92 s of processor time against 130 s, but
  the Icarus co-simulation reported time reversals at the first clock edge,
  when ngspice rejected a step after the edge, as an analog edge inside the
  supply ramp had done before the first edge was moved after the ramp. With
  a step ceiling of 1 us the hold line itself took another sequence.

7.5 A loop-gain bench that ran out of time at slow
--------------------------------------------------

The CI run of 89d2f1f failed the macro's spec check, and the part of its
output on record does not name the item. Run again here with signoff sim,
pm_sum4 at slow had not finished its top-of-range deck after 9 minutes,
and was stopped. That deck started from the nodesets of the level point at
other words, with every npn13G2 flagged off as in note 7.3. Its operating
point alone, run by hand, took 9 minutes of dynamic gmin stepping and ended
in the false state of note 8.5 (VCTRL 0.29 V, summing output 3.03 V), which
the AC deck did not check. The flags were the cause at slow: from the same
nodesets without them the point took 4.9 s and landed on the true state
(VCTRL 3.0699 V), and the gain and level decks of the bench converged in 5 s
to 6 s to within 10 nV of their flagged solutions. At fast the flags are
needed: without them each gain and level deck of the cubic loops bench fell
to gmin stepping and took about 65 s against 6 s. At typ the top-of-range
deck took 4.7 s either way. The trim's decks also need the flags at slow:
without them each deck took about 105 s against 11 s. So macro.run keeps
the flags, and the loop-gain benches set them at or above 0 C, which
leaves them off at slow only. signoff sim loops at slow without them
printed every figure as before, in 2.2 processor minutes against 15.8.

The words of least and most SUM load lie far from every solved set. At
slow in the fourth-order mode their point still ran in dynamic gmin
stepping for more than ten minutes without the flags, from the nearest set
and from scratch alike. At slow each now starts from the end of a 30 us
power-up transient at its own words (about 40 s), after which its
operating point takes 5 s; at typ and fast they start from the nearest set
with the flags, as before. The AC deck prints the summing output beside VCTRL and
fails in a false state instead of measuring it. signoff sim pm_sum4 at slow
then gave 62.6 degrees in 3.5 processor minutes.

8 Fourth-order mode and word loss
=================================

8.0 As built
------------

The fourth-order mode adds the T4 cell (notes 1.20 to 1.23), C4 with two
T4 ladders behind an M4 gate and a SUM sink switched by M4 (notes 3.14 and
3.15). Every word gained two fine bits. The trim fits the words in 10-bit
codes at the 22 temperatures of the sweep and runs up to three final
sweeps, each followed by the model (datasheet section 4). The rows of the
fourth-order mode in the .ci/run of 5728b00 (extracted core) are given
below.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Bench
   * - Synthesis error against the fitted quartic
     - 0.67 mV
     - 0.91 mV
     - 0.93 mV
     - trim4
   * - Largest VCE of an npn13G2, DC sweep
     - 0.767 V
     - 0.766 V
     - 0.775 V
     - trim4
   * - Largest VCE of an npn13G2, wake transient
     - 0.962 V
     - 1.032 V
     -
     - wake4
   * - Settled VCTRL with the sequencer acting
     - 4.20 mV
     -
     -
     - wake4
   * - VDDA current, active
     - 227.6 uA
     -
     -
     - wake4
   * - Summing loop, least phase margin
     - 58.2 deg
     - 62.6 deg
     - 63.9 deg
     - pm_sum4
   * - Model against the transistors
     - 9.83 mV
     -
     -
     - model4

The ten fixed seeds run outside CI (make mc4, on the netlists of 89d2f1f)
and give at most 7.81 mV (seed 2). The notes below name their runs.
"Signoff run 15b218d" is a whole run of signoff/abicheb.toml on the merged
extracted core at that commit, with other runs sharing the machine.

8.1 Word loss of the 8-bit words
--------------------------------

The trim lost 6.86 mV against the 0.20 mV of continuous words at typical,
and 39.7 mV against 21.3 mV at the worst of 23 further mismatch draws. On
fit/response_typ.csv the search over the integer words, with every code
within 3 of the continuous ones, leaves 6.5 mV at typical, and over 40
random positions of the target against the lattice the loss runs from
1.1 mV to 8.0 mV with a median of 5.1 mV (model only, the committed
response, no simulation). Its floor is set by every word, not by C1 alone.
C0's step alone is 5.9 mV of constant, which no other word can trade
against.

8.2 Attempt 1: two fine bits on C1
----------------------------------

Two more LSB sections on C1's ladder cut C1's step from 11.2 mV to 2.8 mV
at the ends of x. On the same response the loss at typical falls only from
6.5 mV to 4.9 mV, and over the 40 positions to a median of 3.6 mV and a
largest of 5.4 mV (model only). One more bit on C0 as well gives 3.8 mV at
typical and 4.4 mV at the worst position. This attempt was analysed and
not built. Note 8.3 puts two fine bits on every word instead.

8.3 Attempt 2: two fine bits on every word, fit at every sweep temperature
--------------------------------------------------------------------------

Every ladder gained two LSB sections, and each word its fine bits CkF. The
model predicts 0.84 mV of loss at typical, and 1.1 mV median and 1.9 mV
largest over the 40 positions. The fit now runs at the 22 temperatures of
the final sweep, on which the error is judged, instead of the table's 14.
The offset between SUM and DUMP makes a fine step short by up to half
(note 3.15), which the model does not hold. The trim at typical then gave
2.05 mV, 0.18 mV of it from continuous words, 1.56 mV of lattice loss and
0.30 mV of model loss on the schematic, with one final sweep followed once
(trim bench, commit 937d801, typical). Signoff run 15b218d gave 2.05 mV,
2.11 mV and 1.50 mV at typ, slow and fast in the cubic mode, losses of
1.86 mV, 1.89 mV and 1.11 mV, and 0.99 mV, 0.90 mV and 2.36 mV in the
fourth-order mode, losses of 0.94 mV, 0.83 mV and 2.31 mV. Over the ten
fixed seeds the cubic mode lost 0.45 mV to 5.77 mV, and the fourth-order
mode lost up to 10.48 mV at seed 3, where the first final sweep lay 20 mV
below the target almost everywhere and the model, once moved onto it,
still missed by 9.5 mV. Note 8.4 replaces the single final sweep with up to
three and a secant update.

8.4 Attempt 3: up to three final sweeps and a secant update
-----------------------------------------------------------

In mismatch samples of the fourth-order mode the affine gains of the block
runs missed the moves that the final sweeps made, so a model moved onto
one sweep put the next one 12 mV to 20 mV from its prediction. The trim now
runs up to three final sweeps. Before each search the model is moved onto
the last sweep, and between two sweeps the word gains take Broyden's
rank-one update along the step of the words, so that the model reproduces
both sweeps. With the follow alone and three sweeps, seeds 1 to 5 and 7 of
the fourth-order mode lost 0.77 mV to 6.8 mV, seed 3 still 6.8 mV (signoff
sim of trim4 over seven seeds, commit 568ea1a, before the secant update).
The figures with the secant update are in the datasheet's tables of both
modes (section 14).

8.5 A false operating point of the hold node
--------------------------------------------

At seed 6 of the fourth-order mode the first final sweep solved 75 C with
VCTRL at 0.44 V while the buffer output stood at 2.65 V, so 2.2 uA ran
through R_H into a hold node that has no DC path, and the bench failed in
its next fit (signoff run 15b218d). The loop-gain bench of the same mode
found the same state at slow, with VCTRL at 0.29 V against 3.03 V at the
summing output. Both started from nodesets of a solution at other words.
A DC point now counts as false when VCTRL lies more than 50 mV from VSUM.
The trim then runs the deck again from the last solution at its own words,
with the words altered before the sweep, and then swept upwards from
-30 C. The loop-gain bench solves such a point again from scratch. A state
that stays false fails the bench.

8.6 Draws outside the fixed seeds
---------------------------------

make mc-wide ran the trim in both modes over 50 mismatch draws other than
the ten fixed seeds (seed 101, benches/mismatch.toml at commit cdfea20,
before the squarer followers of note 1.24, extracted core). Every cubic
draw finished, with at most 23.9 mV of synthesis error against the 30 mV
row, where one draw had needed 39.7 mV before (design review R28). Of the
fourth-order draws, 45 finished. Two stopped when a final sweep found no
operating point at 75 C after its retry with more iterations, one when the
fourth-order mode's mid-scale output lay so low that the block sweep with C0
stepped came within 0.1 V of the bottom of the range, and two ended with an
empty log that the tool counts among the failed runs. These causes are open
(signoff/pending) and every draw is in datasheet section 14. The word loss
stayed within 3 mV at the corners in both modes but reached about 5 mV at
a few draws of each mode, where the continuous words themselves left up to
23.3 mV (cubic) and 6.9 mV (fourth-order) of shape error.
