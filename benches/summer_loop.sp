summer_loop: loop gain of the summing loop and the buffer at one range end
* ----------------------------------------------------------------------------
* summer_loop.sp  Open-loop gain and phase margins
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
* must reach and the words that put it there. m4 is the level of M4 and also
* scales the T4 pair, which is off in the cubic mode.
.param vdd  = 3.3
.param vddd = 1.2
.param vref = 1.2
.param x    = 0
.param m4   = 0
.param c0   = 128
.param c1   = 128
.param c2   = 128
.param c3   = 128
.param c4   = 0
.param c4f  = 0
.param t2   = {2*x*x - 1}
.param t3   = {4*x*x*x - 3*x}
.param t4   = {8*x*x*x*x - 8*x*x + 1}

* ============================================================================
* Supplies and logic inputs
* ============================================================================
Vdda   vdda   0 {vdd}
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
* I0 is the voltage on ctl over an rppd of the geometry of R_R.
Vctl   ctl_s  0 {vref}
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
Xf4 c4f_1 c4f_0 fine_source code={c4f} level={vdd}

* Fine bits of C0 to C3 at code 0, C4's from Xf4
Xsummer vdda 0 vref ena enab m4 ibsum t1p t1n t2p t2n t3p t3n t4p t4n ic0
+ c0_7 c0_6 c0_5 c0_4 c0_3 c0_2 c0_1 c0_0 0 0
+ c1_7 c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 0 0
+ c2_7 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 0 0
+ c3_7 c3_6 c3_5 c3_4 c3_3 c3_2 c3_1 c3_0 0 0
+ c4_7 c4_6 c4_5 c4_4 c4_3 c4_2 c4_1 c4_0 c4f_1 c4f_0
+ vsum rfb dump dump summer
cw_vsum vsum 0 30f

Xbuffer vdda 0 vref ena enab holda holdab vsum out fb vctrl sh_buffer

* Each loop is closed by a 0 V source that can inject.
Vloop_sum rfb vsum dc 0 ac 0
Vloop_buf fb  out  dc 0 ac 0
Cvar    vctrl 0 20p

.nodeset v(vsum)=2.1 v(xsummer.sum)=1.2 v(dump)=1.2 v(out)=2.1 v(vctrl)=2.1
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
let code1 = 128
let code2 = 128
if word = 1
  let code1 = code
else
  let code2 = code
end
set goal = ( "$&code0" "$&code1" "$&code2" )
alterparam x = $&xv
reset
echo "words = $&code0 $&code word $&word"

* ============================================================================
* Loop gains
* ============================================================================
* The cubic mode first, then M4 high with C4 at the codes that load SUM least
* (0, no leg between SUM and DUMP) and most (85 with fine code 1, 1.22/R for
* each T4 ladder). The last two runs put every word at code 0, the least load
* of all, once in each mode. The noise gain is the amplifier's gain over the
* loop gain at 1 Hz.
set mode = 0
foreach prefix sum m4_least_sum m4_most_sum zero_sum m4_zero_sum
  let level = $mode eq 1 or $mode eq 2 or $mode eq 4
  let code = 85*($mode eq 2)
  let fine = $mode eq 2
  alterparam m4 = $&level
  alterparam c4 = $&code
  alterparam c4f = $&fine
  alterparam c0 = $goal[1]
  alterparam c1 = $goal[2]
  alterparam c2 = $goal[3]
  if $mode ge 3
    alterparam c0 = 0
    alterparam c1 = 0
    alterparam c2 = 0
    alterparam c3 = 0
  end
  reset
  op
  let vsum_v = v(vsum)
  echo "{$prefix}_vsum_v = $&vsum_v"

  alter @vloop_sum[acmag] = 1
  ac dec 40 1 1g
  let gain = db(-v(vsum)/v(rfb))
  let phase = cph(-v(vsum)/v(rfb))*180/pi
  let amplifier = db(v(vsum)/(v(xsummer.sum) - v(dump)))
  let beta = mag(v(rfb)/(v(xsummer.sum) - v(dump)))
  let dc_gain = amplifier[0]
  let loop_low = gain[0]
  let noise_gain = beta[0]
  let f_sum = -1
  let p_sum = 0
  meas ac f_sum when gain=0 fall=1
  meas ac p_sum find phase at=f_sum
  if f_sum > 0
    let pm_deg = 180 + p_sum
    let crossing_khz = f_sum/1000
    echo "{$prefix}_amp_dc_gain_db = $&dc_gain"
    echo "{$prefix}_loop_gain_db = $&loop_low"
    echo "{$prefix}_noise_gain = $&noise_gain"
    echo "{$prefix}_crossing_khz = $&crossing_khz"
    echo "{$prefix}_pm_deg = $&pm_deg"
  end
  let next = $mode + 1
  set mode = "$&next"
end
alterparam m4 = 0
alterparam c4 = 0
alterparam c4f = 0
alterparam c0 = $goal[1]
alterparam c1 = $goal[2]
alterparam c2 = $goal[3]
alterparam c3 = 128
reset
op

alter @vloop_buf[acmag] = 1
ac dec 40 1 1g
let gain = db(-v(out)/v(fb))
let phase = cph(-v(out)/v(fb))*180/pi
let amplifier = db(v(out)/(v(fb) - v(vsum)))
let dc_gain = amplifier[0]
meas ac f_buf when gain=0 fall=1
meas ac p_buf find phase at=f_buf
if f_buf > 0
  let buf_pm_deg = 180 + p_buf
  let buf_crossing_khz = f_buf/1000
  echo "buf_dc_gain_db = $&dc_gain"
  echo "buf_crossing_khz = $&buf_crossing_khz"
  echo "buf_pm_deg = $&buf_pm_deg"
end
.endc

.end
