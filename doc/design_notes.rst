.. ---------------------------------------------------------------------------
.. design_notes.rst  Design failures, their causes and fixes
.. ---------------------------------------------------------------------------

====================
abicheb design notes
====================

Each note gives a failure met while designing, its cause and the fix. Figures
come from schematic simulation in ngspice unless a note says otherwise.

1 Temperature-term generator
============================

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
typical and 7 nA at slow.

1.3 Start-up that never fired
-----------------------------

A VREF-gated device injecting into the core's base line could lift it to
only 0.68 V, below VGS + VBE, so the core stayed off. A later version took
the cascode bias from the core itself, so the cascodes were still off during
the kick. The cascode bias now comes from VREF, and the start-up senses the
Q1 branch.

1.4 Multiplier fold without headroom at slow
--------------------------------------------

The T3 fold node sat at 1.5 V at -30 C on slow, which left the collector
cascode 0.3 V. The fold fingers were doubled.

2 Hold path
===========

2.1 Operating point that did not converge
-----------------------------------------

The first interlock clamps were series stacks (NMOS on ENAB and HOLDA, PMOS
on ENA and HOLDAB). In normal operation both devices of each stack are off,
so the midpoint had no DC path, gmin and source stepping failed, and ngspice
fell back to a transient operating point. One static NOR and an inverter now
drive single clamp devices.

2.2 Held value lost on wake
---------------------------

A transmission-gate mux that chose the pull-down signal shorted HOLDA to
ground for about 2 ns at each ENA edge. HOLDA dipped to 0.7 V, the switch's
PMOS turned on, and VCTRL was tied to the grounded buffer output, an error of
3.9 mV at 3.07 V. The NOR drives gates only, and the held error is 0.1 mV.

2.3 Low buffer gain at the top of the range
-------------------------------------------

With 2 um by 1 um loads the output device left saturation at 0.23 V and the
gain fell to 59 dB at 3.07 V. Loads of 10 um by 1 um, with the output device
at 15 times the load, give 76 dB to 82 dB.

2.4 Low buffer bias
-------------------

Body effect raised the VGS of the VREF-driven bias device to 0.77 V, giving
1.4 uA instead of 2 uA. The bias resistor was cut from 312 kOhm to 208 kOhm.
