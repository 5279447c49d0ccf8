summer_dc: DC figures of the summing path
* ----------------------------------------------------------------------------
* summer_dc.sp  DC figures of the summing path at its corner
* ----------------------------------------------------------------------------

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/xschem/coef_ladder.spice
.include ../build/xschem/sum_amp.spice
.include ../build/xschem/ref_buffer.spice
.include ../spice/summer.spice
.include word_source.spice

* At x = 1 every term is 1, so every word shows its full weight.
.param vdd  = 3.3
.param vref = 1.2
.param x    = 1
.param tpd  = 1
.param c0   = 128
.param c1   = 128
.param c2   = 128
.param c3   = 128
.param t2   = {2*x*x - 1}
.param t3   = {4*x*x*x - 3*x}

* ============================================================================
* Supplies
* ============================================================================
Vdda  vdda  0 {vdd}
Vgen  vgen  0 {vdd}
Vref  vref  0 {vref}
Vena  ena   0 pwl(0 {vdd} {tpd} {vdd} {tpd + 10n} 0)
Venab enab  0 pwl(0 0 {tpd} 0 {tpd + 10n} {vdd})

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
Rbias ibsum ret 20meg
Ric0  ic0   ret 20meg
Rt1p  t1p   ret 20meg
Rt1n  t1n   ret 20meg
Rt2p  t2p   ret 20meg
Rt2n  t2n   ret 20meg
Rt3p  t3p   ret 20meg
Rt3n  t3n   ret 20meg

* ============================================================================
* Words and summer
* ============================================================================
Xw0 c0_7 c0_6 c0_5 c0_4 c0_3 c0_2 c0_1 c0_0 word_source code={c0} level={vdd}
Xw1 c1_7 c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 word_source code={c1} level={vdd}
Xw2 c2_7 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 word_source code={c2} level={vdd}
Xw3 c3_7 c3_6 c3_5 c3_4 c3_3 c3_2 c3_1 c3_0 word_source code={c3} level={vdd}

Xsummer vdda 0 vref ena enab ibsum t1p t1n t2p t2n t3p t3n ic0
+ c0_7 c0_6 c0_5 c0_4 c0_3 c0_2 c0_1 c0_0
+ c1_7 c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0
+ c2_7 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0
+ c3_7 c3_6 c3_5 c3_4 c3_3 c3_2 c3_1 c3_0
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

* Code weights from codes 96 and 160 of one word, the others at mid-scale
foreach word c0 c1 c2 c3
  foreach code 96 160
    alterparam $word = $code
    reset
    destroy all
    dc Vanchor 0 1 1
    let vw = -1
    meas dc vw find v(vout) at=0
    set vout_$code = "$&vw"
  end
  alterparam $word = 128
  reset
  let vl = $vout_96
  let vh = $vout_160
  if vl > 0
    if vh > 0
      let weight = 1e3*(vh - vl)/64
      echo weight_{$word}_mv = $&weight
    end
  end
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
