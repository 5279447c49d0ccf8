* ----------------------------------------------------------------------------
* tgen_core.spice  Temperature-term generator, sensor with both Gilbert cells
* ----------------------------------------------------------------------------

.subckt tgen_core VDDA VSS VREF ENA ENAB T1P T1N T2P T2N T3P T3N IC0 IBSUM
+ RTOP SENSE

* The sensor forms the T1 pair and hands its gate lines to both cells. The
* squarer sinks its curvature correction from NGP, so the sensor and the
* squarer close a loop through that line.

xsensor     VDDA VSS VREF ENA ENAB T1P T1N IC0 IBSUM t1dp t1dn ngp ngn ng0
+           pg0 vpc vnc RTOP SENSE ptat_sensor
xsquarer    VDDA VSS ENA t1dp t1dn ngp ngn ng0 pg0 vpc vnc T2P T2N t2dp t2dn
+           t2_squarer
xmultiplier VDDA VSS ENA t2dp t2dn ngp ngn pg0 vpc vnc T3P T3N t3_multiplier

.ends tgen_core
