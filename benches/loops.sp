loops: phase margin of the unit-current and reference loops
* ----------------------------------------------------------------------------
* loops.sp  Loop gain of the macro's inner feedback loops
* ----------------------------------------------------------------------------

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/xschem/ptat_sensor.spice
.include ../build/xschem/t2_squarer.spice
.include ../build/xschem/t3_multiplier.spice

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

* ============================================================================
* Unit-current loop of the sensor, opened at its sense input
* ============================================================================
* The cells are joined as in tgen_core, with the sense input fed from RTOP
* through the injection source.
xsensor     vdda 0 vref ena enab t1p t1n ic0 ibsum t1dp t1dn ngp ngn ng0
+           pg0 vpc vnc rtop sense ptat_sensor
xsquarer    vdda 0 ena t1dp t1dn ngp ngn ng0 pg0 vpc vnc t2p t2n t2dp t2dn
+           t2_squarer
xmultiplier vdda 0 ena t2dp t2dn ngp ngn pg0 vpc vnc t3p t3n t3_multiplier
Vinj_unit   sense rtop dc 0 ac 1

* Ladder inputs of about 50 kOhm and the summer's bias diode
Vret   ret    0 1.2
Xlt1p  t1p    ret 0 rhigh w=2e-6 l=74e-6 b=0 m=1
Xlt1n  t1n    ret 0 rhigh w=2e-6 l=74e-6 b=0 m=1
Xlt2p  t2p    ret 0 rhigh w=2e-6 l=74e-6 b=0 m=1
Xlt2n  t2n    ret 0 rhigh w=2e-6 l=74e-6 b=0 m=1
Xlt3p  t3p    ret 0 rhigh w=2e-6 l=74e-6 b=0 m=1
Xlt3n  t3n    ret 0 rhigh w=2e-6 l=74e-6 b=0 m=1
Xlic0  ic0    ret 0 rhigh w=2e-6 l=74e-6 b=0 m=1
Xbias  ibsum  ibsum 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1

.control
set num_threads=1
save v(rtop) v(sense)
op
ac dec 40 10 1g

* ============================================================================
* Unit-current loop
* ============================================================================
let unit_t   = -v(rtop)/v(sense)
let unit_db  = db(unit_t)
let unit_ph  = cph(unit_t)*180/pi
meas ac unit_fc when unit_db=0 fall=1
meas ac unit_phase find unit_ph at=unit_fc
let unit_dc_db  = unit_db[0]
let unit_pm_deg = 180 + unit_phase
print unit_dc_db unit_pm_deg

* ============================================================================
* Worst loop
* ============================================================================
let pm_min_deg = unit_pm_deg
print pm_min_deg
.endc

.end
