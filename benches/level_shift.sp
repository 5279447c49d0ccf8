level_shift: delay, output levels and supply margin of the level shifters
* ----------------------------------------------------------------------------
* level_shift.sp  Level shifter switching and VDDD margin
* ----------------------------------------------------------------------------

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/xschem/level_shifter.spice
.include ../build/xschem/sh_buffer.spice

.param vdd  = 3.3
.param vddd = 1.2
.param vin  = 2.1
.option reltol=1e-4 method=gear
.csparam vdda_level = {vdd}
.csparam vddd_level = {vddd}

* ============================================================================
* Supplies
* ============================================================================
Vdda  vdda  0 {vdd}
Vddd  vddd  0 {vddd}
Vref  vref  0 1.2

* ============================================================================
* EN and HOLD as the sequencer drives them
* ============================================================================
* The sequencer's outputs have 1 ns edges and 2 kOhm of source resistance.
* The burst order is kept: hold at 1 us, power-down at 2 us, enable at 3 us
* and release at 4 us, so the buffer never loses its operating point.
Ven    en_s   0 pwl(0 {vddd} 2u {vddd} 2.001u 0 3u 0 3.001u {vddd})
Ren    en_s   en   2k
Vhold  hold_s 0 pwl(0 0 1u 0 1.001u {vddd} 4u {vddd} 4.001u 0)
Rhold  hold_s hold 2k
Xen    vddd vdda 0 en   ena   enab   level_shifter
Xhold  vddd vdda 0 hold holda holdab level_shifter

* ============================================================================
* Loads
* ============================================================================
* Both shifters drive the buffer as in the macro. ENA and ENAB also reach
* the sensor, both Gilbert cells and the summer, given here by their gate
* devices with drain and source on the rail, and by the wiring that the
* extraction of tgen_core finds on each line (0.27 pF and 0.30 pF) plus the
* macro's own estimate.
Vin    in_s 0 {vin}
Rin    in_s in 100
Xbuf   vdda 0 vref ena enab holda holdab in out out vctrl sh_buffer
Cvar   vctrl 0 20p

Xgp1   vdda ena  vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 m=9
Xgn1   0    ena  0    0    sg13_hv_nmos w=2u   l=0.5u ng=1 m=1
Xgp2   vdda ena  vdda vdda sg13_hv_pmos w=1u   l=0.45u ng=1 m=2
Xgn3   0    enab 0    0    sg13_hv_nmos w=0.5u l=0.5u ng=1 m=15
Xgp4   vdda enab vdda vdda sg13_hv_pmos w=0.5u l=40u ng=1 m=1
Xgn5   0    enab 0    0    sg13_hv_nmos w=1u   l=0.45u ng=1 m=3
Cwena  ena    0 300f
Cwenab enab   0 330f
Cwha   holda  0 20f
Cwhb   holdab 0 20f

* ============================================================================
* Margin copy
* ============================================================================
* A third shifter with the wiring of ENA and ENAB as its load runs from its
* own VDDD, which the control block moves to find the lowest supply at which
* it still switches. Its input swings to that supply through the same source
* resistance.
Vddm   vddm   0 {vddd}
Vstep  step   0 pwl(0 0 0.5u 0 0.501u 1 1.5u 1 1.501u 0)
Bm     inm_s  0 v = v(vddm) * v(step)
Rm     inm_s  inm 2k
Xm     vddm vdda 0 inm outm outbm level_shifter
Cwm    outm   0 330f
Cwbm   outbm  0 330f

.control
set num_threads=1

* Vectors that the loops use are made in the const plot, which every later
* analysis reads through.
setplot const
let high = vdda_level
let half = vdda_level / 2
let halfd = vddd_level / 2
let supply = vddd_level
let passing = vddd_level + 0.01
let failing = 0.3
let searching = 1

* ============================================================================
* Delays at the corner's own VDDD
* ============================================================================
* Each delay runs from the input's middle to the output's middle.
tran 0.5n 5u
meas tran hold_rise when v(hold)=$&halfd rise=1
meas tran holda_rise when v(holda)=$&half rise=1
meas tran holdab_fall when v(holdab)=$&half fall=1
meas tran en_fall when v(en)=$&halfd fall=1
meas tran ena_fall when v(ena)=$&half fall=1
meas tran enab_rise when v(enab)=$&half rise=1
meas tran en_rise when v(en)=$&halfd rise=1
meas tran ena_rise when v(ena)=$&half rise=1
meas tran enab_fall when v(enab)=$&half fall=1
meas tran hold_fall when v(hold)=$&halfd fall=1
meas tran holda_fall when v(holda)=$&half fall=1
meas tran holdab_rise when v(holdab)=$&half rise=1
let hold_up = 1e9 * max(holda_rise - hold_rise, holdab_fall - hold_rise)
let en_down = 1e9 * max(ena_fall - en_fall, enab_rise - en_fall)
let en_up = 1e9 * max(ena_rise - en_rise, enab_fall - en_rise)
let hold_down = 1e9 * max(holda_fall - hold_fall, holdab_rise - hold_fall)
let hold_delay_ns = max(hold_up, hold_down)
let en_delay_ns = max(en_up, en_down)
let delay_ns = max(hold_delay_ns, en_delay_ns)
print hold_delay_ns en_delay_ns delay_ns

* ============================================================================
* Output levels
* ============================================================================
* Every output is read 0.9 us after its edge and must sit at its rail.
let ends = vector(5)
let ends[0] = 0.9u
let ends[1] = 1.9u
let ends[2] = 2.9u
let ends[3] = 3.9u
let ends[4] = 4.9u
let level_error = 0
let index = 0
while index lt 5
  let sample = ends[index]
  meas tran a1 find v(ena) at=$&sample
  meas tran a2 find v(enab) at=$&sample
  meas tran a3 find v(holda) at=$&sample
  meas tran a4 find v(holdab) at=$&sample
  let error1 = min(abs(a1), abs(high - a1))
  let error2 = min(abs(a2), abs(high - a2))
  let error3 = min(abs(a3), abs(high - a3))
  let error4 = min(abs(a4), abs(high - a4))
  let level_error = max(level_error, max(max(error1, error2), max(error3, error4)))
  let index = index + 1
end
let level_error_mv = 1e3 * level_error
print level_error_mv

* ============================================================================
* Margin in VDDD
* ============================================================================
* The copy must be high and low within 0.95 us of each input edge. A
* bisection from the corner's own VDDD down to 0.3 V finds the lowest VDDD
* at which it still does, to 10 mV. A copy that fails at the corner's own
* VDDD gives a margin of -10 mV.
while searching
  alter vddm dc = $&supply
  tran 2n 2.5u
  meas tran m1 find v(outm) at=1.45u
  meas tran m2 find v(outbm) at=1.45u
  meas tran m3 find v(outm) at=2.45u
  meas tran m4 find v(outbm) at=2.45u
  let up = m1 gt 0.9 * high and m2 lt 0.1 * high
  let down = m3 lt 0.1 * high and m4 gt 0.9 * high
  if up and down
    let passing = supply
  else
    let failing = supply
  end
  let supply = (passing + failing) / 2
  if passing - failing lt 0.01 or failing ge vddd_level
    let searching = 0
  end
end
let vddd_min_v = passing
let vddd_margin_mv = 1e3 * (vddd_level - passing)
print vddd_min_v vddd_margin_mv
.endc
.end
