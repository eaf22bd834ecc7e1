* controller

.subckt controller VIN VSS clk rst_n cmp cal az cmp_en drv_en pass_en t0 t1 t2 t3 t4 ready

* load the input pins
xwclk clk VSS cparasitic c=2f
xwrst rst_n VSS cparasitic c=2f
xwcmp cmp VSS cparasitic c=2f

* sample the inputs at half the rail
ainputs [%vd(cmp VSS) %vd(rst_n VSS) %vd(clk VSS)] [cmp_d rst_n_d clk_d] controller_in
.model controller_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* run the RTL
* The first input and the first output are the top bits of din and dout,
* so both lists run from the most significant bit down. The reset values
* are evaluated at the first time step, which can lie beyond the default
* 1 ns output delay and then draws a warning, so the delay is 10 ns.
asequencer [cmp_d rst_n_d clk_d]
+ [ready_d t4_d t3_d t2_d t1_d t0_d pass_en_d drv_en_d cmp_en_d az_d cal_d] controller_rtl
.model controller_rtl d_cosim simulation="$ROOT/build/cosim/cal_ctrl_cosim.so" delay=10n

* drive the output buffers
aoutputs [ready_d t4_d t3_d t2_d t1_d t0_d pass_en_d drv_en_d cmp_en_d az_d cal_d]
+ [%vd(ready_a VSS) %vd(t4_a VSS) %vd(t3_a VSS) %vd(t2_a VSS) %vd(t1_a VSS) %vd(t0_a VSS)
+ %vd(pass_en_a VSS) %vd(drv_en_a VSS) %vd(cmp_en_a VSS) %vd(az_a VSS) %vd(cal_a VSS)] controller_out
.model controller_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

* load the bridge outputs
xwready ready_a VSS cparasitic c=1f
xwt4 t4_a VSS cparasitic c=1f
xwt3 t3_a VSS cparasitic c=1f
xwt2 t2_a VSS cparasitic c=1f
xwt1 t1_a VSS cparasitic c=1f
xwt0 t0_a VSS cparasitic c=1f
xwpass pass_en_a VSS cparasitic c=1f
xwdrv drv_en_a VSS cparasitic c=1f
xwcmpen cmp_en_a VSS cparasitic c=1f
xwaz az_a VSS cparasitic c=1f
xwcal cal_a VSS cparasitic c=1f

* buffer each output onto its port
xbready ready ready_a VIN VSS sg13g2_buf_1
xbt4 t4 t4_a VIN VSS sg13g2_buf_1
xbt3 t3 t3_a VIN VSS sg13g2_buf_1
xbt2 t2 t2_a VIN VSS sg13g2_buf_1
xbt1 t1 t1_a VIN VSS sg13g2_buf_1
xbt0 t0 t0_a VIN VSS sg13g2_buf_1
xbpass pass_en pass_en_a VIN VSS sg13g2_buf_1
xbdrv drv_en drv_en_a VIN VSS sg13g2_buf_1
xbcmpen cmp_en cmp_en_a VIN VSS sg13g2_buf_1
xbaz az az_a VIN VSS sg13g2_buf_1
xbcal cal cal_a VIN VSS sg13g2_buf_1

.ends controller
