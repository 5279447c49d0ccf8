noise: output noise of VCTRL and of the buffer output, released and held, at the typical words
* ----------------------------------------------------------------------------
* noise.sp  Output noise of the whole macro from .noise
* ----------------------------------------------------------------------------

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/xschem/ptat_sensor.spice
.include ../build/xschem/t2_squarer.spice
.include ../build/xschem/t3_multiplier.spice
.include ../build/xschem/t4_multiplier.spice
.include ../build/xschem/word_gate.spice
.include ../build/xschem/coef_ladder.spice
.include ../build/xschem/sum_amp.spice
.include ../build/xschem/ref_buffer.spice
.include ../build/xschem/sh_buffer.spice
.include ../build/xschem/level_shifter.spice
.include ../spice/tgen_core.spice
.include ../spice/summer.spice
.include ../spice/abicheb.spice
.include word_source.spice

.param vdd  = 3.3
.param vddd = 1.2

* Codes of fit/words_typical.txt, which a test holds equal. The fourth-order
* mode is off and C4 sits at mid-scale behind its gate.
.param x0 = 32 c0 = 516 c1 = 816 c2 = 661 c3 = 210 c4 = 512 m4 = 0
.option reltol=1e-4 method=gear

* Powered down, the ladders' inner nodes and R_H have no DC path, and the
* held operating point fails on a singular matrix. A 1 TOhm shunt on every
* node gives them one, far above the impedance of every driven node.
.option rshunt=1e12

* ============================================================================
* Supplies, host inputs and words
* ============================================================================
* The host's reference has 0.2 uV per root hertz. A 2.41 MOhm source
* resistor has that thermal noise at 27 C, and VREF draws no DC current.
Vdda  vdda      0 {vdd}
Vddd  vddd      0 {vddd}
Vref  vref_host 0 dc 1.2 ac 1
Rref  vref_host vref 2.41meg
Ven   en_host   0 {vddd}
Ren   en_host   en 1k
Vhold hold_host 0 0
Rhold hold_host hold 1k
Vm4   m4_host   0 {m4*vdd}
Rm4   m4_host   M4 10k
xwx0 x0_7 x0_6 X0_5 X0_4 X0_3 X0_2 X0_1 X0_0 word_source code={x0} level={vdd}
xw0 C0_7 C0_6 C0_5 C0_4 C0_3 C0_2 C0_1 C0_0 word_source code={floor(c0/4)} level={vdd}
xf0 C0F_1 C0F_0 fine_source code={c0 - 4*floor(c0/4)} level={vdd}
xw1 C1_7 C1_6 C1_5 C1_4 C1_3 C1_2 C1_1 C1_0 word_source code={floor(c1/4)} level={vdd}
xf1 C1F_1 C1F_0 fine_source code={c1 - 4*floor(c1/4)} level={vdd}
xw2 C2_7 C2_6 C2_5 C2_4 C2_3 C2_2 C2_1 C2_0 word_source code={floor(c2/4)} level={vdd}
xf2 C2F_1 C2F_0 fine_source code={c2 - 4*floor(c2/4)} level={vdd}
xw3 C3_7 C3_6 C3_5 C3_4 C3_3 C3_2 C3_1 C3_0 word_source code={floor(c3/4)} level={vdd}
xf3 C3F_1 C3F_0 fine_source code={c3 - 4*floor(c3/4)} level={vdd}
xw4 C4_7 C4_6 C4_5 C4_4 C4_3 C4_2 C4_1 C4_0 word_source code={floor(c4/4)} level={vdd}
xf4 C4F_1 C4F_0 fine_source code={c4 - 4*floor(c4/4)} level={vdd}

* ============================================================================
* Macro and varactor
* ============================================================================
xdut vdda vddd 0 vref en hold M4
+ X0_5 X0_4 X0_3 X0_2 X0_1 X0_0
+ C0_7 C0_6 C0_5 C0_4 C0_3 C0_2 C0_1 C0_0 C0F_1 C0F_0
+ C1_7 C1_6 C1_5 C1_4 C1_3 C1_2 C1_1 C1_0 C1F_1 C1F_0
+ C2_7 C2_6 C2_5 C2_4 C2_3 C2_2 C2_1 C2_0 C2F_1 C2F_0
+ C3_7 C3_6 C3_5 C3_4 C3_3 C3_2 C3_1 C3_0 C3F_1 C3F_0
+ C4_7 C4_6 C4_5 C4_4 C4_3 C4_2 C4_1 C4_0 C4F_1 C4F_0
+ vctrl abicheb
Cvaractor vctrl 0 20p

* ============================================================================
* Varactor leakage and hold source
* ============================================================================
* Junction leakage about doubles every 10 C, so the 100 pA that the port
* table allows at 75 C is near 4 pA at 27 C. Every corner takes 100 pA.
.param ileak = 100p

* A reverse-biased diode carries the leakage with its shot noise, and Fleak
* copies both onto VCTRL. The diode's own temperature is fixed, so the
* current stays at ileak at every corner.
.subckt varactor_leakage vctrl params: current=100p
.model leakage_junction d is={current}
Vbias  bias  0 -0.5
Dleak  bias  sense leakage_junction temp=27
Vsense sense 0 0
Fleak  vctrl 0 Vsense -1
.ends varactor_leakage

* Ireturn gives the mean current back, so VCTRL keeps its value and only the
* shot noise is left. The droop bench carries the mean. Rheld ties the held
* node to Vheld, and stays at 1e15 ohm while the macro is released.
xleak   vctrl varactor_leakage current={ileak}
Ireturn 0 vctrl dc {ileak}
Vheld   held_host 0 0
Rheld   held_host vctrl 1e15 noisy=0

* ============================================================================
* Resistor noise check
* ============================================================================
* The r3_cmc resistors must show thermal noise, or every figure here is low.
* One rppd unit, biased at I0, is compared with an ideal resistor that is
* set to its value after the operating point.
Ibias  0 rn dc 2.75u ac 1
Xrn    rn 0 0 rppd w=0.5e-6 l=20e-6 b=39 m=1
Crn    rn 0 1f
Iideal 0 ri dc 2.75u ac 1
Rideal ri 0 400k
Cri    ri 0 1f

.control
set num_threads=1
op
let vctrl_v = v(vctrl)
let vddd_v = v(vddd)
let rppd_ohm = v(rn)/2.75e-6
print vctrl_v
set released = "$&vctrl_v"
set high = "$&vddd_v"
alter rideal = $&rppd_ohm

* ============================================================================
* Band of the specification, with each device's share
* ============================================================================
* Each noise run leaves its integrated plot current, so each total is read
* right after its run. The shares go to a file for noise_shares.py, and the
* densities to files for phase_noise.py and the datasheet's plot.
noise v(vctrl) Vref dec 20 10 100k 1
let vn_uvrms = 1e6*onoise_total
print vn_uvrms
print all > noise_vctrl.txt
wrdata noise_density.txt noise1.onoise_spectrum

* ============================================================================
* Buffer output ahead of R_H, and the wide band
* ============================================================================
noise v(xdut.vbuf) Vref dec 20 10 100k
let vn_buffer_uvrms = 1e6*onoise_total
print vn_buffer_uvrms
wrdata noise_buffer_density.txt noise3.onoise_spectrum
noise v(vctrl) Vref dec 20 10 10meg
let vn_wide_uvrms = 1e6*onoise_total
print vn_wide_uvrms

* ============================================================================
* Thermal noise of rppd
* ============================================================================
noise v(rn) Ibias dec 1 1k 10k
set rppd_total = "$&onoise_total"
noise v(ri) Iideal dec 1 1k 10k
let rppd_noise_ratio = $rppd_total/onoise_total
print rppd_noise_ratio

* ============================================================================
* Held state
* ============================================================================
* EN low and HOLD high, with VCTRL tied to its released value through a
* noiseless 1 GOhm. A 1e15 ohm tie loses the node to the switch's leakage and
* the shunts. The tie's 4 Hz pole leaves the 1 kHz density alone, and Vheld
* is corrected once for the drop across it.
alter ven dc = 0
alter vhold dc = $high
alter rheld resistance = 1e9
alter vheld dc = $released
op
let vheld_v = 2*$released - v(vctrl)
alter vheld dc = $&vheld_v
op
let vctrl_held_v = v(vctrl)
print vctrl_held_v
noise v(vctrl) Vref dec 10 100 10k
setplot previous
wrdata noise_held_density.txt onoise_spectrum

* Elapsed time of this run, for the table of sign-off time
rusage
.endc

.end
