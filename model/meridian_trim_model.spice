* Regulator model

.subckt meridian_trim_model VIN VSS VOUT VREF CLK rst_n READY
* calibration controller, the same RTL and buffers as the regulator's
xctl VIN VSS CLK rst_n cmp cal az cmp_en drv_en pass_en t0 t1 t2 t3 t4 READY controller

* amplifier, comparator, output stage and divider, with the parameters of the corner
nea VIN VSS VREF fb cal t0 t1 t2 t3 t4 s1 ea_fit
ncmp VIN VSS s1 az cmp_en cmp comparator_fit
nout VIN VSS s1 drv_en pass_en VOUT output_fit
ndiv VOUT fb VSS divider_fit

* Miller capacitor of the core
cc VOUT s1 10p
.ends meridian_trim_model
