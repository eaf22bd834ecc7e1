Calibration controller sequence with a modelled comparator

.param vdd=1.0
.param target=22

* supply the controller
Vvin VIN 0 {vdd}
Vvss VSS 0 0

* clock at 100 kHz and release reset at 20 us
Vclk clk_source 0 PULSE(0 {vdd} 5u 20n 20n 4.98u 10u)
Rclk clk_source clk 1k
Vrst rst_source 0 PWL(0 0 20u 0 20.02u {vdd})
Rrst rst_source rst_n 1k

xdut VIN VSS clk rst_n cmp cal az cmp_en drv_en pass_en t0 t1 t2 t3 t4 ready controller

* load each output with its next stage
xwcal cal VSS cparasitic c=5f
xwaz az VSS cparasitic c=5f
xwcmpen cmp_en VSS cparasitic c=5f
xwdrv drv_en VSS cparasitic c=5f
xwpass pass_en VSS cparasitic c=5f
xwt0 t0 VSS cparasitic c=5f
xwt1 t1 VSS cparasitic c=5f
xwt2 t2 VSS cparasitic c=5f
xwt3 t3 VSS cparasitic c=5f
xwt4 t4 VSS cparasitic c=5f
xwready ready VSS cparasitic c=5f

* model the comparator
* Its offset is cancelled exactly at code target, so cmp is high while the
* code read back from t0 to t4 exceeds it. Like the comparator cell, it
* holds cmp low while az is high or cmp_en is low, and it settles with a
* time constant of 1 us.
Bcmp cmp_ideal 0 V = {vdd} * u(v(cmp_en) - {vdd/2}) * u({vdd/2} - v(az))
+ * u(u(v(t0) - {vdd/2}) + 2*u(v(t1) - {vdd/2}) + 4*u(v(t2) - {vdd/2})
+ + 8*u(v(t3) - {vdd/2}) + 16*u(v(t4) - {vdd/2}) - {target} - 0.5)
Rcmp cmp_ideal cmp 1Meg
xwcmp cmp VSS cparasitic c=1p

.include $ROOT/ip/controller.spice

.save v(clk) v(rst_n) v(cmp) v(cal) v(az) v(cmp_en) v(drv_en) v(pass_en)
+ v(t0) v(t1) v(t2) v(t3) v(t4) v(ready)

.meas tran t_rst_n when v(rst_n)={vdd/2} rise=1
.meas tran t_drv_en when v(drv_en)={vdd/2} rise=1
.meas tran t_pass_en when v(pass_en)={vdd/2} rise=1
.meas tran t_ready when v(ready)={vdd/2} rise=1

.control
tran 100n 250u
wrdata controller_seq.dat v(clk) v(rst_n) v(cmp) v(cal) v(az) v(cmp_en) v(drv_en) v(pass_en) v(t0) v(t1) v(t2) v(t3) v(t4) v(ready)
quit
.endc

.end
