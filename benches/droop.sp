droop: hold droop of VCTRL over 1 ms of power-down
* ----------------------------------------------------------------------------
* droop.sp  Hold droop at both ends of range
* ----------------------------------------------------------------------------

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/xschem/level_shifter.spice
.include ../build/xschem/sh_buffer.spice

.param vdd  = 3.3
.param vddd = 1.2
.param vlow = 1.10
.param vtop = 3.07

* ============================================================================
* Supplies and logic
* ============================================================================
* The hold is set at 20 us and the bias removed at 21 us, as the sequencer
* does, and power-down then lasts 1 ms.
Vdda  vdda  0 {vdd}
Vddd  vddd  0 {vddd}
Vref  vref  0 1.2

Ven   en_s   0 PWL(0 {vddd} 21u {vddd} 21.002u 0)
Ren   en_s   en   1k
Vhold hold_s 0 PWL(0 0 20u 0 20.002u {vddd})
Rhold hold_s hold 1k
Xen   vddd vdda 0 en   ena   enab   level_shifter
Xhold vddd vdda 0 hold holda holdab level_shifter

* ============================================================================
* Buffers at the bottom and top of the range
* ============================================================================
Vin1  in1_s 0 {vlow}
Rin1  in1_s in1 100
X1    vdda 0 vref ena enab holda holdab in1 out1 out1 vctrl1 sh_buffer
Cvar1 vctrl1 0 20p

Vin2  in2_s 0 {vtop}
Rin2  in2_s in2 100
X2    vdda 0 vref ena enab holda holdab in2 out2 out2 vctrl2 sh_buffer
Cvar2 vctrl2 0 20p

.option reltol=1e-4 method=gear

.control
set num_threads=1
save v(vctrl1) v(vctrl2) v(in1_s) v(in2_s) i(Vdda)
tran 10n 1.021m 0 2u

* change over the power-down
* Measures keep about seven digits, so the offset from the input is taken in
* millivolts before they run.
let e1 = 1000*(v(vctrl1) - v(in1_s))
let e2 = 1000*(v(vctrl2) - v(in2_s))
meas tran v1a find e1 at=21u
meas tran v1b find e1 at=1.021m
meas tran v2a find e2 at=21u
meas tran v2b find e2 at=1.021m
let droop_low_mv = v1b - v1a
let droop_top_mv = v2b - v2a
print droop_low_mv droop_top_mv

* supply current of one buffer
meas tran ion avg i(Vdda) from=10u to=19u
meas tran ioff avg i(Vdda) from=0.9m to=1.02m
let i_active_ua = -1e6*ion/2
let i_pd_na = -1e9*ioff/2
print i_active_ua i_pd_na

let droop_mv = max(abs(droop_low_mv), abs(droop_top_mv))
print droop_mv
.endc
.end
