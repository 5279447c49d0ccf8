sh_step: settling of the sample-and-hold buffer and its release step
* ----------------------------------------------------------------------------
* sh_step.sp  Buffer settling and release step
* ----------------------------------------------------------------------------

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/xschem/level_shifter.spice
.include ../build/xschem/sh_buffer.spice

.param vdd  = 3.3
.param vddd = 1.2
.param vlow = 1.10
.param vtop = 3.07

* ============================================================================
* Supplies
* ============================================================================
Vdda  vdda  0 {vdd}
Vddd  vddd  0 {vddd}
Vref  vref  0 1.2

* ============================================================================
* Input steps
* ============================================================================
* Buffers 1 and 2 follow a step up at 10 us and down at 60 us, 1 into the
* closed switch and the full 40 pF, 2 with the hold open and no load.
Vclosed hc_s 0 0
Rclosed hc_s hc 1k
Vopen   ho_s 0 {vddd}
Ropen   ho_s ho 1k
Ven1    en1_s 0 {vddd}
Ren1    en1_s en1 1k
Xen1    vddd vdda 0 en1 ena1 enab1 level_shifter
Xhc     vddd vdda 0 hc  hca  hcab  level_shifter
Xho     vddd vdda 0 ho  hoa  hoab  level_shifter

Vstep  st_s 0 PWL(0 {vlow} 10u {vlow} 10.01u {vtop} 60u {vtop} 60.01u {vlow})
Rstep  st_s st 100
X1     vdda 0 vref ena1 enab1 hca hcab st out1 out1 vctrl1 sh_buffer
Cvar1  vctrl1 0 20p
X2     vdda 0 vref ena1 enab1 hoa hoab st out2 out2 vctrl2 sh_buffer
Cvar2  vctrl2 0 20p
* The open switch leaves VCTRL of buffer 2 with no DC path, so the operating
* point starts it at the bottom of the range.
.ic v(vctrl2)={vlow}

* ============================================================================
* Hold, power-down and release
* ============================================================================
* Buffers 3 and 4 hold at 5 us, power down from 6 us to 106 us, wake and
* release 14 us later, as the sequencer does on a later burst. R_H turns
* any difference between the held and the driven value into a 40 us
* exponential, so the step is taken over 150 us after the release.
Ven2   en2_s   0 PWL(0 {vddd} 6u {vddd} 6.002u 0 106u 0 106.002u {vddd})
Ren2   en2_s   en2   1k
Vhold  hold_s  0 PWL(0 0 5u 0 5.002u {vddd} 120u {vddd} 120.002u 0)
Rhold  hold_s  hold  1k
Xen2   vddd vdda 0 en2  ena2  enab2  level_shifter
Xhold  vddd vdda 0 hold holda holdab level_shifter

Vin3   in3_s 0 {vlow}
Rin3   in3_s in3 100
X3     vdda 0 vref ena2 enab2 holda holdab in3 out3 out3 vctrl3 sh_buffer
Cvar3  vctrl3 0 20p
Vin4   in4_s 0 {vtop}
Rin4   in4_s in4 100
X4     vdda 0 vref ena2 enab2 holda holdab in4 out4 out4 vctrl4 sh_buffer
Cvar4  vctrl4 0 20p

* ============================================================================
* Droop
* ============================================================================
* Buffers 7 and 8 hold at 5 us and stay powered down for 1 ms.
Ven7   en7_s   0 PWL(0 {vddd} 6u {vddd} 6.002u 0)
Ren7   en7_s   en7   1k
Vhold7 hold7_s 0 PWL(0 0 5u 0 5.002u {vddd})
Rhold7 hold7_s hold7 1k
Xen7   vddd vdda 0 en7   ena7   enab7   level_shifter
Xhold7 vddd vdda 0 hold7 holda7 holdab7 level_shifter

X7     vdda 0 vref ena7 enab7 holda7 holdab7 in3 out7 out7 vctrl7 sh_buffer
Cvar7  vctrl7 0 20p
X8     vdda 0 vref ena7 enab7 holda7 holdab7 in4 out8 out8 vctrl8 sh_buffer
Cvar8  vctrl8 0 20p

* ============================================================================
* Reset in the released state
* ============================================================================
* Buffer 5 loses EN 50 ns before HOLD rises and buffer 6 sees both at once.
Ven5   en5_s   0 PWL(0 {vddd} 20u {vddd} 20.002u 0)
Ren5   en5_s   en5   1k
Vhold5 hold5_s 0 PWL(0 0 20.05u 0 20.052u {vddd})
Rhold5 hold5_s hold5 1k
Vhold6 hold6_s 0 PWL(0 0 20u 0 20.002u {vddd})
Rhold6 hold6_s hold6 1k
Xen5   vddd vdda 0 en5   ena5   enab5   level_shifter
Xhold5 vddd vdda 0 hold5 holda5 holdab5 level_shifter
Xhold6 vddd vdda 0 hold6 holda6 holdab6 level_shifter

X5     vdda 0 vref ena5 enab5 holda5 holdab5 in4 out5 out5 vctrl5 sh_buffer
Cvar5  vctrl5 0 20p
X6     vdda 0 vref ena5 enab5 holda6 holdab6 in4 out6 out6 vctrl6 sh_buffer
Cvar6  vctrl6 0 20p

.option reltol=1e-4 method=gear

.control
set num_threads=1
save v(out1) v(out2) v(out3) v(out4) v(vctrl3) v(vctrl4) v(vctrl5) v(vctrl6) v(vctrl7) v(vctrl8) i(vdda)
tran 5n 1.01m 0 50n

* settling after the steps
meas tran f1u find v(out1) at=55u
meas tran f1d find v(out1) at=105u
meas tran f2u find v(out2) at=55u
meas tran f2d find v(out2) at=105u
let e1 = abs(v(out1) - f1u)
let e2 = abs(v(out1) - f1d)
let e3 = abs(v(out2) - f2u)
let e4 = abs(v(out2) - f2d)
meas tran t1 when e1=0.5m fall=last from=10u to=55u
meas tran t2 when e2=0.5m fall=last from=60u to=105u
meas tran t3 when e3=0.5m fall=last from=10u to=55u
meas tran t4 when e4=0.5m fall=last from=60u to=105u
let settle_up_closed_us = 1e6*(t1 - 10u)
let settle_down_closed_us = 1e6*(t2 - 60u)
let settle_up_open_us = 1e6*(t3 - 10u)
let settle_down_open_us = 1e6*(t4 - 60u)
print settle_up_closed_us settle_down_closed_us settle_up_open_us settle_down_open_us

* wake from power-down with the hold open
meas tran w3 find v(out3) at=119.9u
meas tran w4 find v(out4) at=119.9u
let e5 = abs(v(out3) - w3)
let e6 = abs(v(out4) - w4)
meas tran t5 when e5=0.5m fall=last from=106u to=119.9u
meas tran t6 when e6=0.5m fall=last from=106u to=119.9u
let wake_settle_low_us = 1e6*(t5 - 106u)
let wake_settle_top_us = 1e6*(t6 - 106u)
print wake_settle_low_us wake_settle_top_us

* release onto the held value
meas tran h3 find v(vctrl3) at=119.9u
meas tran h4 find v(vctrl4) at=119.9u
let r3 = v(vctrl3) - h3
let r4 = v(vctrl4) - h4
meas tran r3max max r3 from=120u to=270u
meas tran r3min min r3 from=120u to=270u
meas tran r4max max r4 from=120u to=270u
meas tran r4min min r4 from=120u to=270u
let release_low_mv = 1000*max(abs(r3max), abs(r3min))
let release_top_mv = 1000*max(abs(r4max), abs(r4min))
print release_low_mv release_top_mv

* reset while released
meas tran h5 find v(vctrl5) at=19.9u
meas tran h6 find v(vctrl6) at=19.9u
let r5 = v(vctrl5) - h5
let r6 = v(vctrl6) - h6
meas tran r5max max r5 from=19.9u to=30u
meas tran r5min min r5 from=19.9u to=30u
meas tran r6max max r6 from=19.9u to=30u
meas tran r6min min r6 from=19.9u to=30u
let reset_en_first_mv = 1000*max(abs(r5max), abs(r5min))
let reset_together_mv = 1000*max(abs(r6max), abs(r6min))
print reset_en_first_mv reset_together_mv

* droop over 1 ms of power-down
meas tran d7a find v(vctrl7) at=6u
meas tran d7b find v(vctrl7) at=1.006m
meas tran d8a find v(vctrl8) at=6u
meas tran d8b find v(vctrl8) at=1.006m
let droop_low_mv = 1000*abs(d7b - d7a)
let droop_top_mv = 1000*abs(d8b - d8a)
print droop_low_mv droop_top_mv

let settle_closed = max(settle_up_closed_us, settle_down_closed_us)
let settle_open = max(settle_up_open_us, settle_down_open_us)
let settle_us = max(settle_closed, settle_open)
let release_step_mv = max(release_low_mv, release_top_mv)
let droop_mv = max(droop_low_mv, droop_top_mv)
print settle_us release_step_mv droop_mv
.endc
.end
