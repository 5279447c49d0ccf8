pm_sum: loop gain of the summing amplifier
* ----------------------------------------------------------------------------
* pm_sum.sp  Summing loop phase margin at both ends of range
* ----------------------------------------------------------------------------

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/xschem/coef_ladder.spice
.include ../build/xschem/sum_amp.spice
.include ../build/xschem/ref_buffer.spice
.include ../spice/summer.spice
.include word_source.spice

* At x = 1 the C1 word spans the output range, and C0 places the low set at
* 1.10 V and the top set at 3.07 V at typical.
.param vdd    = 3.3
.param vref   = 1.2
.param x      = 1
.param c0_low = 134
.param c1_low = 37
.param c0_top = 136
.param c1_top = 212
.param top    = 0
.param c0     = {c0_low + top*(c0_top - c0_low)}
.param c1     = {c1_low + top*(c1_top - c1_low)}
.param c2     = 128
.param c3     = 128
.param t2     = {2*x*x - 1}
.param t3     = {4*x*x*x - 3*x}

* ============================================================================
* Supplies
* ============================================================================
Vdda  vdda  0 {vdd}
Vgen  vgen  0 {vdd}
Vref  vref  0 {vref}
Vena  ena   0 {vdd}
Venab enab  0 0

* ============================================================================
* Temperature-term generator
* ============================================================================
* I0 is VREF over an rppd of the geometry of R_R. Each output is a current
* from vgen with 20 MOhm to a 1.2 V return.
Vrr   rr    0 {vref}
Xrr   rr    0 0 rppd w=0.5u l=20u b=39 m=1
Vret  ret   0 {vref}

Fbias ibsum vgen Vrr 1
Fic0  ic0   vgen Vrr 1
Ft1p  t1p   vgen Vrr {1.5*(1 + 0.8*x)}
Ft1n  t1n   vgen Vrr {1.5*(1 - 0.8*x)}
Ft2p  t2p   vgen Vrr {1.5*(1 + 0.32*t2)}
Ft2n  t2n   vgen Vrr {1.5*(1 - 0.32*t2)}
Ft3p  t3p   vgen Vrr {4.5*(1.48 + 0.128*t3)}
Ft3n  t3n   vgen Vrr {4.5*(1.48 - 0.128*t3)}
Rbias ibsum ret 20meg
Ric0  ic0   ret 20meg
Rt1p  t1p   ret 20meg
Rt1n  t1n   ret 20meg
Rt2p  t2p   ret 20meg
Rt2n  t2n   ret 20meg
Rt3p  t3p   ret 20meg
Rt3n  t3n   ret 20meg

* ============================================================================
* Words, summer and load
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
+ vout rfb summer

* Injection between the amplifier output and the top of R_F, with the buffer
* gate on the output side
Vinj  rfb  vout dc 0 ac 1
Cload vout 0    1p

* Sweep anchor, so that the output level comes from a DC measure
Vanchor anchor 0 0
Ranchor anchor 0 1k

* Without a start near the loop's solution the operating point can fail at
* slow, because the stand-in sources have no compliance.
.nodeset v(vout)=2.1 v(xsummer.sum)=1.2 v(xsummer.dump)=1.2

.option reltol=1e-4 method=gear

.control
set num_threads=1

foreach top 0 1
  alterparam top = $top
  reset
  if $top = 0
    set level = low
  else
    set level = top
  end

  * output level
  destroy all
  dc Vanchor 0 1 1
  let vo = -1
  meas dc vo find v(vout) at=0
  if vo > 0
    echo vout_{$level}_v = $&vo
  end

  * loop gain and open-loop gain of sum_amp
  destroy all
  ac dec 40 1 1g
  let loop   = -v(vout)/v(rfb)
  let loopdb = db(loop)
  let loopph = 180/pi*cph(loop)
  let gaindb = db(v(vout)/(v(xsummer.dump) - v(xsummer.sum)))
  let fc = -1
  let ph = 1e9
  let a0 = -1e9
  meas ac fc when loopdb=0
  meas ac ph find loopph at=fc
  meas ac a0 find gaindb at=1
  if fc > 0
    if ph < 1e8
      let pm = 180 + ph
      let fc_khz = fc/1e3
      echo crossover_{$level}_khz = $&fc_khz
      echo pm_{$level}_deg = $&pm
      if $top = 0
        set pm_low = "$&pm"
      else
        set pm_top = "$&pm"
      end
    end
  end
  if a0 > -1e9
    echo dc_gain_db = $&a0
  end
end

* Worse margin, printed only when both sets gave one
if $?pm_low
  if $?pm_top
    let pm_worse = $pm_low
    let pm_other = $pm_top
    if pm_other < pm_worse
      let pm_worse = pm_other
    end
    echo pm_deg = $&pm_worse
  end
end
.endc

.end
