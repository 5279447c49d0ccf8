summer_dc: DC figures of the summing path
* ----------------------------------------------------------------------------
* summer_dc.sp  DC figures of the summing path at its corner
* ----------------------------------------------------------------------------

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/xschem/coef_ladder.spice
.include ../build/xschem/word_gate.spice
.include ../build/xschem/sum_amp.spice
.include ../build/xschem/ref_buffer.spice
.include ../spice/summer.spice
.include word_source.spice

* At x = 1 every term is 1, so every word shows its full weight. m4 is the
* level of M4 and also scales the T4 pair, which is off in the cubic mode.
.param vdd  = 3.3
.param vref = 1.2
.param x    = 1
.param tpd  = 1
.param m4   = 0
.param c0   = 128
.param c1   = 128
.param c2   = 128
.param c3   = 128
.param c4   = 128
.param c0f  = 0
.param c1f  = 0
.param c2f  = 0
.param c3f  = 0
.param c4f  = 0
.param t2   = {2*x*x - 1}
.param t3   = {4*x*x*x - 3*x}
.param t4   = {8*x*x*x*x - 8*x*x + 1}

* ============================================================================
* Supplies
* ============================================================================
Vdda  vdda  0 {vdd}
Vgen  vgen  0 {vdd}
Vref  vref  0 {vref}
Vena  ena   0 pwl(0 {vdd} {tpd} {vdd} {tpd + 10n} 0)
Venab enab  0 pwl(0 0 {tpd} 0 {tpd + 10n} {vdd})
Vm4   m4_s  0 {m4*vdd}
Rm4   m4_s  m4 10k

* ============================================================================
* Temperature-term generator
* ============================================================================
* I0 is VREF over an rppd of the geometry of R_R, so the stand-in follows the
* resistor corner as the generator does. Each output is a current from vgen
* with 20 MOhm to a 1.2 V return. Enable and generator fall together at tpd.
Vrr   rr    0 pwl(0 {vref} {tpd} {vref} {tpd + 10n} 0)
Xrr   rr    0 0 rppd w=0.5u l=20u b=39 m=1
Vret  ret   0 {vref}

Fbias ibsum vgen Vrr 1
Fic0  ic0   vgen Vrr 1.25
Ft1p  t1p   vgen Vrr {1.5*(1 + 0.8*x)}
Ft1n  t1n   vgen Vrr {1.5*(1 - 0.8*x)}
Ft2p  t2p   vgen Vrr {1.5*(1 + 0.32*t2)}
Ft2n  t2n   vgen Vrr {1.5*(1 - 0.32*t2)}
Ft3p  t3p   vgen Vrr {5.25 + 0.576*t3}
Ft3n  t3n   vgen Vrr {5.25 - 0.576*t3}
Ft4p  t4p   vgen Vrr {m4*(2.5 + 0.28*t4)}
Ft4n  t4n   vgen Vrr {m4*(2.5 - 0.28*t4)}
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

* ============================================================================
* Words and summer
* ============================================================================
Xw0 c0_7 c0_6 c0_5 c0_4 c0_3 c0_2 c0_1 c0_0 word_source code={c0} level={vdd}
Xw1 c1_7 c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 word_source code={c1} level={vdd}
Xw2 c2_7 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 word_source code={c2} level={vdd}
Xw3 c3_7 c3_6 c3_5 c3_4 c3_3 c3_2 c3_1 c3_0 word_source code={c3} level={vdd}
Xw4 c4_7 c4_6 c4_5 c4_4 c4_3 c4_2 c4_1 c4_0 word_source code={c4} level={vdd}
Xf0 c0f_1 c0f_0 fine_source code={c0f} level={vdd}
Xf1 c1f_1 c1f_0 fine_source code={c1f} level={vdd}
Xf2 c2f_1 c2f_0 fine_source code={c2f} level={vdd}
Xf3 c3f_1 c3f_0 fine_source code={c3f} level={vdd}
Xf4 c4f_1 c4f_0 fine_source code={c4f} level={vdd}

Xsummer vdda 0 vref ena enab m4 ibsum t1p t1n t2p t2n t3p t3n t4p t4n ic0
+ c0_7 c0_6 c0_5 c0_4 c0_3 c0_2 c0_1 c0_0 c0f_1 c0f_0
+ c1_7 c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 c1f_1 c1f_0
+ c2_7 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 c2f_1 c2f_0
+ c3_7 c3_6 c3_5 c3_4 c3_3 c3_2 c3_1 c3_0 c3f_1 c3f_0
+ c4_7 c4_6 c4_5 c4_4 c4_3 c4_2 c4_1 c4_0 c4f_1 c4f_0
+ vout vout dump dump summer
Cload vout 0 1p

* Sweep anchor, so that every figure comes from a DC measure
Vanchor anchor 0 0
Ranchor anchor 0 1k

* Without a start near the loop's solution the operating point can fail at
* slow, because the stand-in sources have no compliance.
.nodeset v(vout)=2.1 v(xsummer.sum)=1.2 v(dump)=1.2

.option reltol=1e-4 method=gear

.control
set num_threads=1

* ============================================================================
* Cubic mode
* ============================================================================

* Mid-scale words
destroy all
dc Vanchor 0 1 1
let vout_v  = v(vout)
let off_uv  = 1e6*(v(xsummer.sum) - v(dump))
let idd_ua  = -1e6*i(vdda)
let vin_max = v(t3p)
foreach node t3n t1p t1n t2p t2n ic0
  let vin_max = (vin_max + v($node) + abs(vin_max - v($node)))/2
end
let mid = -1
let off = 1e9
let idd = -1
let vin = -1
meas dc mid find vout_v at=0
meas dc off find off_uv at=0
meas dc idd find idd_ua at=0
meas dc vin find vin_max at=0
if mid > 0
  echo "vout_mid_v = $&mid"
  echo "sum_dump_offset_uv = $&off"
  echo "i_vdda_ua = $&idd"
  echo "ladder_in_max_v = $&vin"
end
let mid_mv = 1e3*(mid - 2)
if mid < 0
  let mid_mv = -1e9
end
set vout_mid = "$&mid_mv"

* C0 span with the term words at mid-scale
foreach code 0 255
  alterparam c0 = $code
  reset
  destroy all
  dc Vanchor 0 1 1
  let vw = -1
  meas dc vw find v(vout) at=0
  set span_$code = "$&vw"
end
alterparam c0 = 128
reset
let vl = $span_0
let vh = $span_255
if vl > 0
  if vh > 0
    echo "c0_low_v = $&vl"
    echo "c0_top_v = $&vh"
  end
end

* Code weights from codes 96 and 160 of one word, the others at mid-scale.
* Each point is a 10-bit code, four times the word plus its fine code. The
* fine step is a third of the move from code 128 to 128 with fine code 3,
* and the coarse step is the move to code 129. Both differ from the mean weight
* by the amplifier's offset times the change of noise gain. C4 is gated off
* here, so its weight must come out near zero. Levels are kept in mV from 2 V,
* because a string keeps only six digits.
foreach word c0 c1 c2 c3 c4
  foreach code 384 640 515 516
    let whole = floor($code/4)
    let part = $code - 4*whole
    alterparam $word = $&whole
    alterparam {$word}f = $&part
    reset
    destroy all
    dc Vanchor 0 1 1
    let vw = -1
    meas dc vw find v(vout) at=0
    let vw_mv = 1e3*(vw - 2)
    if vw < 0
      let vw_mv = -1e9
    end
    set vout_$code = "$&vw_mv"
  end
  alterparam {$word}f = 0
  alterparam $word = 128
  reset
  let vl = $vout_384
  let vh = $vout_640
  let vf = $vout_515
  let vc = $vout_516
  let vm = $vout_mid
  let found = vl gt -1e9 and vh gt -1e9 and vf gt -1e9 and vc gt -1e9 and vm gt -1e9
  if found
    let weight = (vh - vl)/64
    let fine = (vf - vm)/3
    let coarse = vc - vm
    echo weight_{$word}_mv = $&weight
    echo fine_step_{$word}_mv = $&fine
    echo coarse_step_{$word}_mv = $&coarse
  end
end

* ============================================================================
* Quartic mode
* ============================================================================
alterparam m4 = 1
reset
destroy all
dc Vanchor 0 1 1
let vout_v  = v(vout)
let idd_ua  = -1e6*i(vdda)
let vin_max = v(t4p)
foreach node t4n t3p t3n t1p t1n t2p t2n ic0
  let vin_max = (vin_max + v($node) + abs(vin_max - v($node)))/2
end
let mid = -1
let idd = -1
let vin = -1
meas dc mid find vout_v at=0
meas dc idd find idd_ua at=0
meas dc vin find vin_max at=0
if mid > 0
  echo "m4_vout_mid_v = $&mid"
  echo "m4_i_vdda_ua = $&idd"
  echo "m4_ladder_in_max_v = $&vin"
end
let mid_mv = 1e3*(mid - 2)
if mid < 0
  let mid_mv = -1e9
end
set vout_mid = "$&mid_mv"

foreach code 384 640 515 516
  let whole = floor($code/4)
  let part = $code - 4*whole
  alterparam c4 = $&whole
  alterparam c4f = $&part
  reset
  destroy all
  dc Vanchor 0 1 1
  let vw = -1
  meas dc vw find v(vout) at=0
  let vw_mv = 1e3*(vw - 2)
  if vw < 0
    let vw_mv = -1e9
  end
  set vout_$code = "$&vw_mv"
end
alterparam c4f = 0
alterparam c4 = 128
alterparam m4 = 0
reset
let vl = $vout_384
let vh = $vout_640
let vf = $vout_515
let vc = $vout_516
let vm = $vout_mid
let found = vl gt -1e9 and vh gt -1e9 and vf gt -1e9 and vc gt -1e9 and vm gt -1e9
if found
  let weight = (vh - vl)/64
  let fine = (vf - vm)/3
  let coarse = vc - vm
  echo m4_weight_c4_mv = $&weight
  echo m4_fine_step_c4_mv = $&fine
  echo m4_coarse_step_c4_mv = $&coarse
end

* Power-down current from a transient that starts enabled. The floating
* summing nodes settle through 20 MOhm for about 200 us, and their
* displacement current swamps the leakage before that.
alterparam tpd = 2u
reset
destroy all
tran 1u 300u
let ipd = -1e9
meas tran ipd avg i(vdda) from=250u to=300u
if ipd > -1e9
  let ipd_na = -1e9*ipd
  echo "i_pd_na = $&ipd_na"
end
.endc

.end
