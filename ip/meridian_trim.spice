* meridian-trim regulator

.subckt meridian_trim VIN VSS VOUT VREF CLK EN READY
* bias and reset
xbias VIN VSS vbp vbpc vbn vbnc bias_ok bias
xpor VIN VSS vbn vbp bias_ok EN rst_n por

* calibration controller
xctl VIN VSS CLK rst_n cmp cal az cmp_en drv_en pass_en t0 t1 t2 t3 t4 READY controller

* amplifier, comparator and output stage
xea VIN VSS vbp vbpc vbn vbnc VREF fb VOUT cal t0 t1 t2 t3 t4 s1 cm ea_core
xtr VIN VSS VOUT cm vbp vbn READY transient
xcmp VIN VSS s1 az cmp_en cmp comparator
xdrv VIN VSS s1 gate vbp vbn drv_en driver
xpass VIN VOUT gate pass_en pass_device
xdiv VOUT fb VSS divider

* wire loads
xw1 s1 VSS cparasitic c=10f
xw2 gate VSS cparasitic c=20f
xw3 fb VSS cparasitic c=5f
.ends meridian_trim
