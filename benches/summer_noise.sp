summer_noise: output noise of the summing path and buffer, released
* ----------------------------------------------------------------------------
* summer_noise.sp  Noise shares of summer and buffer at VCTRL
* ----------------------------------------------------------------------------

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.include ../build/xschem/coef_ladder.spice
.include ../build/xschem/word_gate.spice
.include ../build/xschem/sum_amp.spice
.include ../build/xschem/ref_buffer.spice
.include ../build/xschem/sh_buffer.spice
.include ../build/xschem/level_shifter.spice
.include ../spice/summer.spice
.include word_source.spice

* Words fitted at typical, stand-in terms at x of 27 C
.param vdd  = 3.3
.param vddd = 1.2
.param vref = 1.2
.param x    = 0.086
.param c0   = 93
.param c1   = 204
.param c2   = 165
.param c3   = 54
.param c4   = 0
.param m4   = 0
.param i0   = 2.85u
.param t2   = {2*x*x - 1}
.param t3   = {4*x*x*x - 3*x}
.param t4   = {8*x*x*x*x - 8*x*x + 1}

* ============================================================================
* Supplies and logic inputs
* ============================================================================
Vdda   vdda   0 dc {vdd} ac 1
Vddd   vddd   0 {vddd}
Vref   vref   0 {vref}
Ven    en_s   0 {vddd}
Ren    en_s   en   1k
Vhold  hold_s 0 0
Rhold  hold_s hold 1k
Vm4    m4_s   0 {m4*vdd}
Rm4    m4_s   m4   10k
Xshen  vddd vdda 0 en   ena   enab   level_shifter
Xshho  vddd vdda 0 hold holda holdab level_shifter
cw_ena   ena    0 30f
cw_enab  enab   0 30f
cw_holda holda  0 20f
cw_holdb holdab 0 20f

* ============================================================================
* Stand-in term currents
* ============================================================================
* Ideal sources carry no noise, so the terms are DC currents of I0 = VREF
* over an rppd of the geometry of R_R. The control block sets i0 from that
* resistor, which then feeds nothing. The returns are noiseless.
Vrr    rr     0   {vref}
Xrr    rr     0   0 rppd w=0.5u l=20u b=39 m=1
Vret   ret    0   {vref}

Ibias ret ibsum {i0}
Iic0  ret ic0   {1.25*i0}
It1p  ret t1p   {1.5*(1 + 0.8*x)*i0}
It1n  ret t1n   {1.5*(1 - 0.8*x)*i0}
It2p  ret t2p   {1.5*(1 + 0.32*t2)*i0}
It2n  ret t2n   {1.5*(1 - 0.32*t2)*i0}
It3p  ret t3p   {(5.25 + 0.576*t3)*i0}
It3n  ret t3n   {(5.25 - 0.576*t3)*i0}
It4p  ret t4p   {m4*(2.5 + 0.28*t4)*i0}
It4n  ret t4n   {m4*(2.5 - 0.28*t4)*i0}
Rbias ibsum ret 20meg noisy=0
Ric0  ic0   ret 20meg noisy=0
Rt1p  t1p   ret 20meg noisy=0
Rt1n  t1n   ret 20meg noisy=0
Rt2p  t2p   ret 20meg noisy=0
Rt2n  t2n   ret 20meg noisy=0
Rt3p  t3p   ret 20meg noisy=0
Rt3n  t3n   ret 20meg noisy=0
Rt4p  t4p   ret 20meg noisy=0
Rt4n  t4n   ret 20meg noisy=0
cw_t1p   t1p   0 20f
cw_t1n   t1n   0 20f
cw_t2p   t2p   0 20f
cw_t2n   t2n   0 20f
cw_t3p   t3p   0 20f
cw_t3n   t3n   0 20f
cw_t4p   t4p   0 20f
cw_t4n   t4n   0 20f
cw_ic0   ic0   0 20f
cw_ibsum ibsum 0 20f

* ============================================================================
* Summer, buffer and varactor
* ============================================================================
Xw0 c0_7 c0_6 c0_5 c0_4 c0_3 c0_2 c0_1 c0_0 word_source code={c0} level={vdd}
Xw1 c1_7 c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 word_source code={c1} level={vdd}
Xw2 c2_7 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 word_source code={c2} level={vdd}
Xw3 c3_7 c3_6 c3_5 c3_4 c3_3 c3_2 c3_1 c3_0 word_source code={c3} level={vdd}
Xw4 c4_7 c4_6 c4_5 c4_4 c4_3 c4_2 c4_1 c4_0 word_source code={c4} level={vdd}

* Every fine bit at code 0
Xsummer vdda 0 vref ena enab m4 ibsum t1p t1n t2p t2n t3p t3n t4p t4n ic0
+ c0_7 c0_6 c0_5 c0_4 c0_3 c0_2 c0_1 c0_0 0 0
+ c1_7 c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 0 0
+ c2_7 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 0 0
+ c3_7 c3_6 c3_5 c3_4 c3_3 c3_2 c3_1 c3_0 0 0
+ c4_7 c4_6 c4_5 c4_4 c4_3 c4_2 c4_1 c4_0 0 0
+ vsum vsum dump dump summer


cw_vsum vsum 0 30f

Xbuffer vdda 0 vref ena enab holda holdab vsum out out vctrl sh_buffer
Cvar    vctrl 0 20p

* A second buffer follows a noiseless source at the level of VSUM, so its
* output carries the buffer's own noise alone.
Vquiet  quiet 0 2
Xquiet  vdda 0 vref ena enab holda holdab quiet out_q out_q vctrl_q sh_buffer
Cvar_q  vctrl_q 0 20p

.nodeset v(vsum)=2.1 v(xsummer.sum)=1.2 v(dump)=1.2 v(out)=2.1 v(vctrl)=2.1
.option reltol=1e-4 method=gear

* ============================================================================
* Resistor noise check
* ============================================================================
* One rppd and one rhigh, each against an ideal resistor of its measured
* value. 1 nA keeps the 1/f part of rhigh out of the 10 kHz to 100 kHz band.
Ippd  0 rn  dc 1n ac 1
Xppd  rn 0 0 rppd  w=0.5u l=20u b=39 m=1
Ipi   0 rpi dc 1n ac 1
Rppdi rpi 0 1meg
Ihi   0 rh  dc 1n ac 1
Xhi   rh 0 0 rhigh w=1e-6 l=170e-6 b=0 m=1
Ihii  0 rhi dc 1n ac 1
Rhii  rhi 0 1meg

.control
set num_threads=1

* ============================================================================
* Stand-in unit current
* ============================================================================
op
let i0 = -i(vrr)
alterparam i0 = $&i0
reset
op
let vsum_v = v(vsum)
let rppd_ohm = v(rn)/1n
let rhigh_ohm = v(rh)/1n
alter vquiet = $&vsum_v
alter rppdi = $&rppd_ohm
alter rhii = $&rhigh_ohm
set rppd_value = "$&rppd_ohm"
set rhigh_value = "$&rhigh_ohm"
op
let vctrl_v = v(vctrl)
let quiet_mv = 1000*(v(vctrl_q) - v(vctrl))
echo "vctrl_v = $&vctrl_v"
echo "quiet_buffer_offset_mv = $&quiet_mv"
echo "rppd_ohm = $rppd_value"
echo "rhigh_ohm = $rhigh_value"

* ============================================================================
* Band of the specification
* ============================================================================
* The quiet buffer gives the buffer's own share ahead of R_H and, with R_H
* and the hold capacitor, at VCTRL. The rest at VCTRL is the summer's.
noise v(vctrl) vdda dec 40 10 100k
let total = 1e6*onoise_total
set vctrl_total = "$&total"
noise v(vsum) vdda dec 40 10 100k
let total = 1e6*onoise_total
set vsum_total = "$&total"
noise v(out_q) vdda dec 40 10 100k
let total = 1e6*onoise_total
set buffer_out = "$&total"
noise v(vctrl_q) vdda dec 40 10 100k
let total = 1e6*onoise_total
set buffer_vctrl = "$&total"
let summer_vctrl = sqrt($vctrl_total^2 - $buffer_vctrl^2)
echo "vn_vctrl_uvrms = $vctrl_total"
echo "vn_vsum_uvrms = $vsum_total"
echo "vn_summer_vctrl_uvrms = $&summer_vctrl"
echo "vn_buffer_out_uvrms = $buffer_out"
echo "vn_buffer_vctrl_uvrms = $buffer_vctrl"

* ============================================================================
* Thermal noise of rppd and rhigh
* ============================================================================
noise v(rn) Ippd dec 1 10k 100k
let total = onoise_total
set rppd_noise = "$&total"
noise v(rpi) Ipi dec 1 10k 100k
let rppd_noise_ratio = $rppd_noise/onoise_total
echo "rppd_noise_ratio = $&rppd_noise_ratio"
noise v(rh) Ihi dec 1 10k 100k
let total = onoise_total
set rhigh_noise = "$&total"
noise v(rhi) Ihii dec 1 10k 100k
let rhigh_noise_ratio = $rhigh_noise/onoise_total
echo "rhigh_noise_ratio = $&rhigh_noise_ratio"
.endc

.end
