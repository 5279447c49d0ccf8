pm_buf: loop gain of the sample-and-hold buffer into the varactor
* ----------------------------------------------------------------------------
* pm_buf.sp  Buffer phase margin at both ends of range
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
Vdda  vdda  0 {vdd}
Vddd  vddd  0 {vddd}
Vref  vref  0 1.2

Ven   en_s   0 {vddd}
Ren   en_s   en   1k
Vhold hold_s 0 0
Rhold hold_s hold 1k
Xen   vddd vdda 0 en   ena   enab   level_shifter
Xhold vddd vdda 0 hold holda holdab level_shifter

* ============================================================================
* Buffers at the bottom and top of the range
* ============================================================================
Vin1  in1_s 0 {vlow}
Rin1  in1_s in1 100
X1    vdda 0 vref ena enab holda holdab in1 out1 fb1 vctrl1 sh_buffer
Vinj1 fb1 out1 dc 0 ac 1
Cvar1 vctrl1 0 20p

Vin2  in2_s 0 {vtop}
Rin2  in2_s in2 100
X2    vdda 0 vref ena enab holda holdab in2 out2 fb2 vctrl2 sh_buffer
Vinj2 fb2 out2 dc 0 ac 1
Cvar2 vctrl2 0 20p

.option reltol=1e-4 method=gear

.control
set num_threads=1
save v(out1) v(fb1) v(out2) v(fb2) v(vctrl1) v(vctrl2)
op
let vctrl_low_v = v(vctrl1)
let vctrl_top_v = v(vctrl2)
print vctrl_low_v vctrl_top_v
ac dec 40 1 1g

* loop gain and crossover
let t1 = -v(out1)/v(fb1)
let t2 = -v(out2)/v(fb2)
let g1 = db(t1)
let g2 = db(t2)
let p1 = cph(t1)*180/pi
let p2 = cph(t2)*180/pi
meas ac fc1 when g1=0 fall=1
meas ac fc2 when g2=0 fall=1
meas ac ph1 find p1 at=fc1
meas ac ph2 find p2 at=fc2
let pm_low_deg = 180 + ph1
let pm_top_deg = 180 + ph2
let gain_low_db = g1[0]
let gain_top_db = g2[0]
print fc1 fc2 pm_low_deg pm_top_deg gain_low_db gain_top_db

let pm_deg = min(pm_low_deg, pm_top_deg)
let dc_gain_db = min(gain_low_db, gain_top_db)
print pm_deg dc_gain_db
.endc
.end
