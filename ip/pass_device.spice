* Pass device

.subckt pass_device VIN VOUT gate pass_en
xmp VOUT gate VIN VIN sg13_lv_pmos w=480u l=0.15u ng=96 as=115p ad=106p ps=1056u pd=960u
* 5 mA at ss_cold with 0.285 V across it and the gate at 0.21 V, so the driver's pull-down stays
* in saturation. 0.15 um rather than the minimum length cuts the leakage at ff_hot from 0.91 to
* 0.56 uA at this width (a third of the divider current) for 1 mV less gate drive.
xpu gate pass_en VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* holds the pass device off while pass_en is low

* wire loads
xw1 gate VIN cparasitic c=20f
xw2 VOUT VIN cparasitic c=50f
.ends pass_device
