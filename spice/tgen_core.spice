* ----------------------------------------------------------------------------
* tgen_core.spice  Temperature-term generator, sensor with three Gilbert cells
* ----------------------------------------------------------------------------

.subckt tgen_core VDDA VSS VREF ENA ENAB M4 X0_5 X0_4 X0_3 X0_2 X0_1 X0_0
+ T1P T1N T2P T2N T3P T3N T4P T4N IC0 IBSUM UNIT_RTOP UNIT_SENSE PTAT_OUT PTAT_SENSE
+ CURV_OUT CURV_SENSE

* The sensor forms the T1 pair and hands its gate lines to every cell. The
* squarer's curvature current returns to the sensor at CURV_OUT, which sinks
* a share of it from NGP, so the sensor and the squarer close a loop there.

xsensor     VDDA VSS VREF ENA ENAB X0_5 X0_4 X0_3 X0_2 X0_1 X0_0 T1P T1N IC0
+           IBSUM t1dp t1dn ngp ngn ng0 pg0 vpc vnc UNIT_RTOP UNIT_SENSE
+           PTAT_OUT PTAT_SENSE CURV_OUT CURV_SENSE ptat_sensor
xsquarer    VDDA VSS ENA t1dp t1dn ngp ngn ng0 pg0 vpc vnc T2P T2N t2dp t2dn
+           CURV_OUT ENAB t2sp t2sn e4b t2_squarer
xmultiplier VDDA VSS ENA t2dp t2dn ngp ngn pg0 vpc vnc T3P T3N ENAB t3dp t3dn
+           e4 t3_multiplier

* The fourth-order cell and the copies that feed it run only while M4 and
* ENA are both high. Its enable pair e4 and e4b reaches the other cells.

xquartic    VDDA VSS ENA M4 t3dp t3dn t2sp t2sn ngp ngn pg0 vpc T4P T4N e4 e4b
+           t4_multiplier

.ends tgen_core
