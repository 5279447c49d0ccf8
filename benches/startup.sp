startup: PTAT core current after a supply ramp from zero
* ----------------------------------------------------------------------------
* startup.sp  Start-up of tgen_core on a supply ramp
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

.param vdd   = 3.3
.param vref  = 1.2
.param tramp = 20u
.option reltol=1e-4 method=gear

* ============================================================================
* Supply ramp, host reference and enables
* ============================================================================
* The transient starts from zero and follows the ramp, then EN falls and
* rises again with the supply up, as in a burst. The wiring of the extracted
* core couples enough of the ramp into it to start it without the start-up
* circuit, so only the second enable shows that circuit at work. The
* operating point after the transient sees the DC value.
Vdda   vdda      0 dc {vdd} pwl(0 0 {tramp} {vdd})
Vref   vref_host 0 {vref}
Rref   vref_host vref 1k
Vena   ena_ls    0 dc {vdd} pwl(0 0 {tramp} {vdd} 40u {vdd} 40.01u 0 60u 0 60.01u {vdd})
Rena   ena_ls    ena 1k
Venab  enab_ls   0 dc 0 pwl(0 0 40u 0 40.01u {vdd} 60u {vdd} 60.01u 0)
Renab  enab_ls   enab 1k
* M4 follows the ramp, so the T4 cell starts with the rest of the core.
Vm4    m4_ls     0 dc {vdd} pwl(0 0 {tramp} {vdd})
Rm4    m4_ls     m4 1k

* X0 at code 32
Rx5    vdda      x5 10k
Rx4    0         x4 10k
Rx3    0         x3 10k
Rx2    0         x2 10k
Rx1    0         x1 10k
Rx0    0         x0 10k

* ============================================================================
* Generator and its loads
* ============================================================================
* The loop pairs are closed by wires, as in the macro.
Xcore  vdda 0 vref ena enab m4 x5 x4 x3 x2 x1 x0 t1p t1n t2p t2n t3p t3n t4p t4n
+      ic0 ibsum rtop rtop ptat ptat curv curv tgen_core

Vret   ret    0 1.2
Xlt1p  t1p    ret 0 rhigh w=2e-6 l=74e-6 b=0 m=1
Xlt1n  t1n    ret 0 rhigh w=2e-6 l=74e-6 b=0 m=1
Xlt2p  t2p    ret 0 rhigh w=2e-6 l=74e-6 b=0 m=1
Xlt2n  t2n    ret 0 rhigh w=2e-6 l=74e-6 b=0 m=1
Xlt3p  t3p    ret 0 rhigh w=2e-6 l=74e-6 b=0 m=1
Xlt3n  t3n    ret 0 rhigh w=2e-6 l=74e-6 b=0 m=1
Xlt4p  t4p    ret 0 rhigh w=2e-6 l=74e-6 b=0 m=1
Xlt4n  t4n    ret 0 rhigh w=2e-6 l=74e-6 b=0 m=1
Xlic0  ic0    ret 0 rhigh w=2e-6 l=74e-6 b=0 m=1
Xbias  ibsum  ibsum 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1

* Started state of the core at typical. A transient with uic takes these
* values as its initial state, so only the two low nodes are set and the
* start-up sense node q1b2 still starts at zero.
.nodeset v(xcore.xsensor.q2e)=0.055 v(xcore.xsensor.q1b)=0.64

.control
set num_threads=1

* ============================================================================
* Ramp
* ============================================================================
* The drop across R_P stands for the core current, since both runs see the
* same resistor at the same temperature. It is taken 30 us after the second
* enable.
tran 20n 100u uic
let ramp_end = time[length(time) - 1]
meas tran core_ramp avg v(xcore.xsensor.q2e) from=90u to=100u
if ramp_end ge 99.9u
  set core_ramp_value = "$&core_ramp"
end

* ============================================================================
* Started operating point
* ============================================================================
reset
op
let core_op = v(xcore.xsensor.q2e)
if length(core_op) eq 1
  let ptat_ratio = $core_ramp_value/core_op
  print ptat_ratio
end

* Elapsed time of this run, for the table of sign-off time
rusage
.endc

.end
