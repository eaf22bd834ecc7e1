* Pass device

.subckt pass_device VIN VOUT gate pass_en
xmp VOUT gate VIN VIN sg13_lv_pmos w=400u l=0.13u ng=80 as=96p ad=88p ps=880u pd=800u
* 5 mA at ss_cold with 0.25 V across it and the gate near 0.15 V; 0.8 uA leakage at ff_hot
xpu gate pass_en VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* holds the pass device off while pass_en is low

* wire loads
xw1 gate VIN cparasitic c=20f
xw2 VOUT VIN cparasitic c=50f
.ends pass_device
