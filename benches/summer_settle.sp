summer_settle: wake-up of the summing path and buffer, release onto a held value
* ----------------------------------------------------------------------------
* summer_settle.sp  VSUM and buffer settling after enable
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

* The control block sets x of the run's temperature, the level that VSUM
* must reach and the words that put it there.
.param vdd  = 3.3
.param vddd = 1.2
.param vref = 1.2
.param x    = 0
.param level = 2.1
.param c0   = 128
.param c1   = 128
.param c2   = 128
.param c3   = 128
.param c4   = 0
.param m4   = 0
.param t2   = {2*x*x - 1}
.param t3   = {4*x*x*x - 3*x}
.param t4   = {8*x*x*x*x - 8*x*x + 1}

* ============================================================================
* Timing
* ============================================================================
* Settled from the operating point, hold at 5 us, power-down at 6 us, wake
* at 106 us and release 14 us later, as on a later burst.
.param thold = 5u
.param toff  = 6u
.param ton   = 106u
.param trel  = 120u

* ============================================================================
* Supplies and logic inputs
* ============================================================================
Vdda   vdda   0 {vdd}
Vddd   vddd   0 {vddd}
Vref   vref   0 {vref}
Ven    en_s   0 pwl(0 {vddd} {toff} {vddd} {toff + 2n} 0 {ton} 0 {ton + 2n} {vddd})
Ren    en_s   en   1k
Vhold  hold_s 0 pwl(0 0 {thold} 0 {thold + 2n} {vddd} {trel} {vddd} {trel + 2n} 0)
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
* I0 is the voltage on ctl over an rppd of the geometry of R_R. ctl follows the
* enable through 1 us, so every term reaches 0.005 % of final 10 us after EN.
Vctl   ctl_s  0 pwl(0 {vref} {toff} {vref} {toff + 2n} 0 {ton} 0 {ton + 2n} {vref})
Rctl   ctl_s  ctl 1k
Cctl   ctl    0   1n
Ectl   rr_d   0   ctl 0 1
Vrr    rr_d   rr  0
Xrr    rr     0   0 rppd w=0.5u l=20u b=39 m=1
Vgen   vgen   0   {vdd}
Vret   ret    0   {vref}

Fbias vgen ibsum Vrr 1
Fic0  vgen   ic0 Vrr 1.25
Ft1p  vgen   t1p Vrr {1.5*(1 + 0.8*x)}
Ft1n  vgen   t1n Vrr {1.5*(1 - 0.8*x)}
Ft2p  vgen   t2p Vrr {1.5*(1 + 0.32*t2)}
Ft2n  vgen   t2n Vrr {1.5*(1 - 0.32*t2)}
Ft3p  vgen   t3p Vrr {5.25 + 0.576*t3}
Ft3n  vgen   t3n Vrr {5.25 - 0.576*t3}
Ft4p  vgen   t4p Vrr {m4*(2.5 + 0.28*t4)}
Ft4n  vgen   t4n Vrr {m4*(2.5 - 0.28*t4)}
Rbias ibsum ret 20meg
Ric0  ic0   ret 20meg
Rt1p  t1p   ret 20meg
Rt1n  t1n   ret 20meg
Rt2p  t2p   ret 20meg
Rt2n  t2n   ret 20meg
Rt3p  t3p   ret 20meg
Rt3n  t3n   ret 20meg
Rt4p  t4p   ret 20meg
Rt4n  t4n   ret 20meg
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

* The operating point can fail at slow without a start near its solution.
.nodeset v(vsum)={level} v(out)={level} v(vctrl)={level} v(xsummer.sum)=1.2 v(dump)=1.2
.option reltol=1e-4 method=gear

.control
set num_threads=1

* ============================================================================
* Words for the goal
* ============================================================================
* One term word moves VSUM by 0.55 V towards the goal and C0 takes the rest,
* from the nominal weights (C0 1.5 V over 256 codes from 1.3 V, T1 2.88 x,
* T2 1.152 T2). The word of the larger term is used.
let xv    = 0.086
let gv    = 3.07
let g1    = 2.88*xv
let g2    = 1.152*(2*xv*xv - 1)
let push  = 0.55
if gv < 2.05
  let push = -0.55
end
let code  = 128
let word  = 1
if abs(g1) >= abs(g2)
  let code = floor(256*(0.5 + push/g1) + 0.5)
else
  let code = floor(256*(0.5 + push/g2) + 0.5)
  let word = 2
end
if code > 255
  let code = 255
end
if code < 0
  let code = 0
end
let code0 = floor(256*(gv - 1.3 - push)/1.5 + 0.5)
if code0 > 255
  let code0 = 255
end
if code0 < 0
  let code0 = 0
end
if word = 1
  alterparam c1 = $&code
else
  alterparam c2 = $&code
end
alterparam c0 = $&code0
alterparam x = $&xv
alterparam level = $&gv
reset
echo "words = $&code0 $&code word $&word"

* ============================================================================
* Transient
* ============================================================================
* Where gmin and source stepping fail (on slow), the operating point comes
* from a transient, which must run for 20 time constants of R_H and 40 pF.
optran 1 1 1 100n 800u 0
save v(vsum) v(out) v(vctrl) v(dump) v(xsummer.sum) v(ibsum) v(holda) v(holdab) i(vdda)
tran 10n 180u 0 50n

let tz = 106u
let tr = 120u
let te = 180u
let t12 = tz + 12u
let t14 = tr - 0.1u
let tr2 = tr + 2u
let tfinal = te - 1u

* A failed measure keeps its old value, so each starts from a mark that
* the report refuses.
let none = -1e9
let vs_final = none
let dump_final = none
let vs_12 = none
let vs_before = none
let out_final = none
let out_14 = none
let held = none
let t_vsum = none
let t_dump = none
let t_out = none
let glitch = none
let step_max = none
let step_min = none
let idd = none
meas tran vs_final find v(vsum) at=$&tfinal
meas tran dump_final find v(dump) at=$&tfinal
meas tran vs_12 find v(vsum) at=$&t12
meas tran vs_before find v(vsum) at=5u
meas tran out_final find v(out) at=$&tfinal
meas tran out_14 find v(out) at=$&t14
meas tran held find v(vctrl) at=$&t14
let vsum_err = v(vsum) - vs_final
let out_err = abs(v(out) - out_final)
let vsum_abs = abs(vsum_err)
let dump_abs = abs(v(dump) - dump_final)
meas tran t_vsum when vsum_abs=0.5m fall=last from=$&tz to=$&tr
meas tran t_dump when dump_abs=0.5m fall=last from=$&tz to=$&tr
meas tran t_out when out_err=2m fall=last from=$&tz to=$&t14
meas tran glitch max out_err from=$&tr to=$&tr2
let step = v(vctrl) - held
meas tran step_max max step from=$&tr to=$&te
meas tran step_min min step from=$&tr to=$&te
let t_idd = te - 10u
meas tran idd avg i(vdda) from=$&t_idd to=$&te

* ============================================================================
* Report
* ============================================================================
let found = vs_final gt none and vs_12 gt none and vs_before gt none and out_final gt none
let found = found and out_14 gt none and held gt none and t_vsum gt none
let found = found and t_out gt none and glitch gt none
let found = found and dump_final gt none and t_dump gt none
let found = found and step_max gt none and step_min gt none and idd gt none
if found
  let vsum_v = vs_final
  let vsum_error_12us_mv = 1000*(vs_12 - vs_final)
  let vsum_op_mv = 1000*(vs_before - vs_final)
  let vsum_settle_us = 1e6*(t_vsum - tz)
  let dump_settle_us = 1e6*(t_dump - tz)
  let out_error_14us_mv = 1000*(out_14 - out_final)
  let out_settle_us = 1e6*(t_out - tz)
  let out_release_glitch_mv = 1000*glitch
  let release_step_mv = 1000*max(abs(step_max), abs(step_min))
  echo "vsum_v = $&vsum_v"
  echo "vsum_error_12us_mv = $&vsum_error_12us_mv"
  echo "vsum_settle_0p5mv_us = $&vsum_settle_us"
  echo "dump_settle_0p5mv_us = $&dump_settle_us"
  echo "vsum_op_offset_mv = $&vsum_op_mv"
  echo "out_error_14us_mv = $&out_error_14us_mv"
  echo "out_settle_2mv_us = $&out_settle_us"
  echo "out_release_glitch_mv = $&out_release_glitch_mv"
  let i_vdda_ua = -1e6*idd
  echo "release_step_mv = $&release_step_mv"
  echo "i_vdda_ua = $&i_vdda_ua"
else
  echo "summer_settle: a measure failed, no figure"
end
.endc

.end
