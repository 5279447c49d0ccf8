terms: T1 to T4 pairs of tgen_core over temperature
* ----------------------------------------------------------------------------
* terms.sp  Term outputs of tgen_core from -30 C to 75 C
* ----------------------------------------------------------------------------

.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/xschem/ptat_sensor.spice
.include ../build/xschem/t2_squarer.spice
.include ../build/xschem/t3_multiplier.spice
.include ../build/xschem/t4_multiplier.spice
.include ../spice/tgen_core.spice

.param vdd  = 3.3
.param vref = 1.2
.option reltol=1e-4 method=gear

* ============================================================================
* Supply, host reference and enables
* ============================================================================
Vdda   vdda      0 {vdd}
Vref   vref_host 0 {vref}
Rref   vref_host vref 1k
Vena   ena_ls    0 {vdd}
Rena   ena_ls    ena 1k
Venab  enab_ls   0 0
Renab  enab_ls   enab 1k
Vm4    m4_ls     0 0
Rm4    m4_ls     m4 1k

* ============================================================================
* Generator
* ============================================================================
* X0 starts at code 32. The loop pairs are closed by wires, as in the macro.
Vx5   sx5 0 {vdd}
Vx4   sx4 0 0
Vx3   sx3 0 0
Vx2   sx2 0 0
Vx1   sx1 0 0
Vx0   sx0 0 0
Rx5   sx5 x5 10k
Rx4   sx4 x4 10k
Rx3   sx3 x3 10k
Rx2   sx2 x2 10k
Rx1   sx1 x1 10k
Rx0   sx0 x0 10k
Xcore vdda 0 vref ena enab m4 x5 x4 x3 x2 x1 x0 t1p t1n t2p t2n t3p t3n t4p t4n
+     ic0 ibsum rtop rtop ptat ptat curv curv tgen_core

* ============================================================================
* Ladder inputs and summer bias diode
* ============================================================================
* Every ladder input is about 50 kOhm of rhigh to a 1.2 V return. The 0 V
* sources measure the currents.
Vret   ret    0 1.2
Vt1p   t1p    t1p_l 0
Vt1n   t1n    t1n_l 0
Vt2p   t2p    t2p_l 0
Vt2n   t2n    t2n_l 0
Vt3p   t3p    t3p_l 0
Vt3n   t3n    t3n_l 0
Vt4p   t4p    t4p_l 0
Vt4n   t4n    t4n_l 0
Vic0   ic0    ic0_l 0
Vibs   ibsum  ibsum_l 0
Xlt1p  t1p_l  ret 0 rhigh w=2e-6 l=74e-6 b=0 m=1
Xlt1n  t1n_l  ret 0 rhigh w=2e-6 l=74e-6 b=0 m=1
Xlt2p  t2p_l  ret 0 rhigh w=2e-6 l=74e-6 b=0 m=1
Xlt2n  t2n_l  ret 0 rhigh w=2e-6 l=74e-6 b=0 m=1
Xlt3p  t3p_l  ret 0 rhigh w=2e-6 l=74e-6 b=0 m=1
Xlt3n  t3n_l  ret 0 rhigh w=2e-6 l=74e-6 b=0 m=1
Xlt4p  t4p_l  ret 0 rhigh w=2e-6 l=74e-6 b=0 m=1
Xlt4n  t4n_l  ret 0 rhigh w=2e-6 l=74e-6 b=0 m=1
Xlic0  ic0_l  ret 0 rhigh w=2e-6 l=74e-6 b=0 m=1
Xbias  ibsum_l ibsum_l 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1

.control
set num_threads=1

* The cubic figures come from the sweep with M4 low, the T4 figures from a
* second sweep with M4 high.
dc temp 75 -30 -1

* ============================================================================
* Spans and common modes
* ============================================================================
let n      = length(i(vt1p))
let x      = (52.5 - vector(n))/52.5
let i0     = i(vibs)
let d1     = i(vt1p) - i(vt1n)
let d2     = i(vt2p) - i(vt2n)
let d3     = i(vt3p) - i(vt3n)
let i0_ua       = mean(i0)*1e6
let ic0_i0      = mean(i(vic0)/i0)
let t1_span_ua  = (vecmax(d1) - vecmin(d1))*1e6
let t2_span_ua  = (vecmax(d2) - vecmin(d2))*1e6
let t3_span_ua  = (vecmax(d3) - vecmin(d3))*1e6
let t1_cm_ua    = mean(i(vt1p) + i(vt1n))*0.5e6
let t2_cm_ua    = mean(i(vt2p) + i(vt2n))*0.5e6
let t3_cm_ua    = mean(i(vt3p) + i(vt3n))*0.5e6
let i_vdda_ua   = vecmax(-i(vdda))*1e6

* ============================================================================
* Sensor gain and offset
* ============================================================================
* u = 0.8 x by design. A straight fit of u gives the gain of x and the x at
* which the T1 pair balances.
let u          = d1/(i(vt1p) + i(vt1n))
let p1         = x - mean(x)
let slope      = mean(u*p1)/mean(p1*p1)
let x_gain     = slope/0.8
let x_offset   = (mean(x)*slope - mean(u))/slope

* ============================================================================
* Residuals after a cubic
* ============================================================================
* Least-squares residual of each output difference over the sweep, on
* orthogonal polynomials. Each difference is first referred to the unit
* current, because R_F tracks R_R and removes the common rppd drift.
let p2 = x*x - mean(x*x) - (mean(x*x*p1)/mean(p1*p1))*p1
let p3 = x*x*x - mean(x*x*x) - (mean(x*x*x*p1)/mean(p1*p1))*p1
let p3 = p3 - (mean(x*x*x*p2)/mean(p2*p2))*p2
let y1 = d1*mean(i0)/i0
let y2 = d2*mean(i0)/i0
let y3 = d3*mean(i0)/i0
let r1 = y1 - mean(y1) - (mean(y1*p1)/mean(p1*p1))*p1 - (mean(y1*p2)/mean(p2*p2))*p2 - (mean(y1*p3)/mean(p3*p3))*p3
let r2 = y2 - mean(y2) - (mean(y2*p1)/mean(p1*p1))*p1 - (mean(y2*p2)/mean(p2*p2))*p2 - (mean(y2*p3)/mean(p3*p3))*p3
let r3 = y3 - mean(y3) - (mean(y3*p1)/mean(p1*p1))*p1 - (mean(y3*p2)/mean(p2*p2))*p2 - (mean(y3*p3)/mean(p3*p3))*p3
let t1_resid_na = vecmax(abs(r1))*1e9
let t2_resid_na = vecmax(abs(r2))*1e9
let t3_resid_na = vecmax(abs(r3))*1e9

* ============================================================================
* Largest VCE and VBC of any npn13G2
* ============================================================================
* Each pair is (collector - emitter) or (base - collector) of one device.
let vce = vecmax(v(xcore.xsensor.q1b))
let vbc = vecmax(v(xcore.xsensor.q1b) - v(xcore.xsensor.q2c))
let vcek = vecmax(v(xcore.xsensor.q2c) - v(xcore.xsensor.q2e))
let vce = (vce + vcek + abs(vce - vcek))/2
let vcek = vecmax(v(xcore.t1dp) - v(xcore.xsquarer.lift))
let vce = (vce + vcek + abs(vce - vcek))/2
let vcek = vecmax(v(xcore.t1dn) - v(xcore.xsquarer.lift))
let vce = (vce + vcek + abs(vce - vcek))/2
let vce = (vce + vcek + abs(vce - vcek))/2
let vcek = vecmax(v(xcore.xsquarer.cp) - v(xcore.xsquarer.e1))
let vce = (vce + vcek + abs(vce - vcek))/2
let vcek = vecmax(v(xcore.xsquarer.cn) - v(xcore.xsquarer.e1))
let vce = (vce + vcek + abs(vce - vcek))/2
let vcek = vecmax(v(xcore.xsquarer.cn) - v(xcore.xsquarer.e2))
let vce = (vce + vcek + abs(vce - vcek))/2
let vcek = vecmax(v(xcore.xsquarer.cp) - v(xcore.xsquarer.e2))
let vce = (vce + vcek + abs(vce - vcek))/2
let vbck = vecmax(v(xcore.t1dp) - v(xcore.xsquarer.cp))
let vbc = (vbc + vbck + abs(vbc - vbck))/2
let vbck = vecmax(v(xcore.t1dn) - v(xcore.xsquarer.cn))
let vbc = (vbc + vbck + abs(vbc - vbck))/2
let vbck = vecmax(v(xcore.t1dp) - v(xcore.xsquarer.cn))
let vbc = (vbc + vbck + abs(vbc - vbck))/2
let vbck = vecmax(v(xcore.t1dn) - v(xcore.xsquarer.cp))
let vbc = (vbc + vbck + abs(vbc - vbck))/2
let vcek = vecmax(v(xcore.t2dp) - v(xcore.xmultiplier.lift))
let vce = (vce + vcek + abs(vce - vcek))/2
let vcek = vecmax(v(xcore.t2dn) - v(xcore.xmultiplier.lift))
let vce = (vce + vcek + abs(vce - vcek))/2
let vce = (vce + vcek + abs(vce - vcek))/2
let vcek = vecmax(v(xcore.xmultiplier.cp) - v(xcore.xmultiplier.e1))
let vce = (vce + vcek + abs(vce - vcek))/2
let vcek = vecmax(v(xcore.xmultiplier.cn) - v(xcore.xmultiplier.e1))
let vce = (vce + vcek + abs(vce - vcek))/2
let vcek = vecmax(v(xcore.xmultiplier.cn) - v(xcore.xmultiplier.e2))
let vce = (vce + vcek + abs(vce - vcek))/2
let vcek = vecmax(v(xcore.xmultiplier.cp) - v(xcore.xmultiplier.e2))
let vce = (vce + vcek + abs(vce - vcek))/2
let vbck = vecmax(v(xcore.t2dp) - v(xcore.xmultiplier.cp))
let vbc = (vbc + vbck + abs(vbc - vbck))/2
let vbck = vecmax(v(xcore.t2dn) - v(xcore.xmultiplier.cn))
let vbc = (vbc + vbck + abs(vbc - vbck))/2
let vbck = vecmax(v(xcore.t2dp) - v(xcore.xmultiplier.cn))
let vbc = (vbc + vbck + abs(vbc - vbck))/2
let vbck = vecmax(v(xcore.t2dn) - v(xcore.xmultiplier.cp))
let vbc = (vbc + vbck + abs(vbc - vbck))/2

* ============================================================================
* Report of the cubic mode
* ============================================================================
print i0_ua ic0_i0 i_vdda_ua x_gain x_offset
print t1_span_ua t1_cm_ua t2_span_ua t2_cm_ua t3_span_ua t3_cm_ua
print t1_resid_na t2_resid_na t3_resid_na

* ============================================================================
* Fourth-order mode
* ============================================================================
* Each sweep opens a plot of its own, so the cubic cells' largest VCE and VBC
* are carried over as variables.
set vce_cubic = $&vce
set vbc_cubic = $&vbc
let vdd_now = v(vdda)[0]
set vdd_level = $&vdd_now
alter vm4 dc = $vdd_level
dc temp 75 -30 -1
let vce = $vce_cubic
let vbc = $vbc_cubic

let n      = length(i(vt4p))
let x      = (52.5 - vector(n))/52.5
let i0     = i(vibs)
let d4     = i(vt4p) - i(vt4n)
let cm4    = (i(vt4p) + i(vt4n))*0.5
let t4_span_ua   = (vecmax(d4) - vecmin(d4))*1e6
let t4_span_i0   = (vecmax(d4/i0) - vecmin(d4/i0))
let t4_cm_ua     = mean(cm4)*1e6
let t4_cm_i0     = mean(cm4/i0)
let i_vdda_m4_ua = vecmax(-i(vdda))*1e6

* Residual after a quartic on the same orthogonal polynomials
let p1 = x - mean(x)
let p2 = x*x - mean(x*x) - (mean(x*x*p1)/mean(p1*p1))*p1
let p3 = x*x*x - mean(x*x*x) - (mean(x*x*x*p1)/mean(p1*p1))*p1
let p3 = p3 - (mean(x*x*x*p2)/mean(p2*p2))*p2
let p4 = x*x*x*x - mean(x*x*x*x) - (mean(x*x*x*x*p1)/mean(p1*p1))*p1
let p4 = p4 - (mean(x*x*x*x*p2)/mean(p2*p2))*p2 - (mean(x*x*x*x*p3)/mean(p3*p3))*p3
let y4 = d4*mean(i0)/i0
let r4 = y4 - mean(y4) - (mean(y4*p1)/mean(p1*p1))*p1 - (mean(y4*p2)/mean(p2*p2))*p2
let r4 = r4 - (mean(y4*p3)/mean(p3*p3))*p3 - (mean(y4*p4)/mean(p4*p4))*p4
let t4_resid_na = vecmax(abs(r4))*1e9

* T4 cell's npn13G2, merged into the largest VCE and VBC
let vcek = vecmax(v(xcore.t3dp) - v(xcore.xquartic.lift))
let vce = (vce + vcek + abs(vce - vcek))/2
let vcek = vecmax(v(xcore.t3dn) - v(xcore.xquartic.lift))
let vce = (vce + vcek + abs(vce - vcek))/2
let vcek = vecmax(v(xcore.xquartic.cp) - v(xcore.xquartic.e1))
let vce = (vce + vcek + abs(vce - vcek))/2
let vcek = vecmax(v(xcore.xquartic.cn) - v(xcore.xquartic.e1))
let vce = (vce + vcek + abs(vce - vcek))/2
let vcek = vecmax(v(xcore.xquartic.cn) - v(xcore.xquartic.e2))
let vce = (vce + vcek + abs(vce - vcek))/2
let vcek = vecmax(v(xcore.xquartic.cp) - v(xcore.xquartic.e2))
let vce = (vce + vcek + abs(vce - vcek))/2
let vbck = vecmax(v(xcore.t3dp) - v(xcore.xquartic.cp))
let vbc = (vbc + vbck + abs(vbc - vbck))/2
let vbck = vecmax(v(xcore.t3dn) - v(xcore.xquartic.cn))
let vbc = (vbc + vbck + abs(vbc - vbck))/2
let vbck = vecmax(v(xcore.t3dp) - v(xcore.xquartic.cn))
let vbc = (vbc + vbck + abs(vbc - vbck))/2
let vbck = vecmax(v(xcore.t3dn) - v(xcore.xquartic.cp))
let vbc = (vbc + vbck + abs(vbc - vbck))/2
let vce_max_v = vce
let vbc_max_v = vbc

* ============================================================================
* Report of the fourth-order mode
* ============================================================================
print i_vdda_m4_ua t4_span_ua t4_span_i0 t4_cm_ua t4_cm_i0 t4_resid_na
print vce_max_v vbc_max_v

* ============================================================================
* Span of X0
* ============================================================================
* The zero of x is where the T1 pair balances. At codes 0 and 63 the pair
* clips near one end, so the straight fit above does not apply there.
alter vm4 dc = 0
alter vx5 dc = 0
dc temp 75 -30 -1
let d1 = i(vt1p) - i(vt1n)
meas dc t_zero_0 when d1=0
set zero_0 = $&t_zero_0
alter vx4 dc = $vdd_level
alter vx3 dc = $vdd_level
alter vx2 dc = $vdd_level
alter vx1 dc = $vdd_level
alter vx0 dc = $vdd_level
alter vx5 dc = $vdd_level
dc temp 75 -30 -1
let d1 = i(vt1p) - i(vt1n)
meas dc t_zero_63 when d1=0
let t_zero_0 = $zero_0
if t_zero_0 > -30 and t_zero_63 > -30
  let x_zero_code0  = (t_zero_0 - 22.5)/52.5
  let x_zero_code63 = (t_zero_63 - 22.5)/52.5
  let x0_step = (x_zero_code63 - x_zero_code0)/63
  print x_zero_code0 x_zero_code63 x0_step
end
.endc

.end
