* Power-on reset

.subckt por VIN VSS vbn vbp bias_ok EN rst_n
* detect the supply
xpu1 a1 VSS VIN VIN sg13_lv_pmos w=0.15u l=23u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xpu2 a2 VSS a1 VIN sg13_lv_pmos w=0.15u l=23u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xpu3 d VSS a2 VIN sg13_lv_pmos w=0.15u l=23u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
* 69 um of channel in strong inversion against the sink puts the rising trip near 0.74 V at tt and below 0.85 V at every corner and crossing run
xph a1 db VIN VIN sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
* shorts the first third of the stack once d is high, for about 0.1 V of hysteresis
xnd d vbn VSS VSS sg13_lv_nmos w=0.3u l=16u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
* sink of about 23 nA from the bias, the standing current of the detector
xpi db d VIN VIN sg13_lv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xni db d VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
* long devices, because d stops about 0.1 V short of the rail at ff_hot, where a kit cell would then draw 0.1 uA
xid dok db VIN VSS sg13g2_inv_1

* combine the enables
xgo go_n dok bias_ok EN VIN VSS sg13g2_nand3_1

* time the release
xpc1 c3 vbp VIN VIN sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.1p ps=1.68u pd=0.9u
xpc2 c2 vbp c3 VIN sg13_lv_pmos w=0.5u l=2u ng=1 as=0.1p ad=0.1p ps=0.9u pd=0.9u
xpc3 c1b vbp c2 VIN sg13_lv_pmos w=0.5u l=2u ng=1 as=0.1p ad=0.1p ps=0.9u pd=0.9u
xpc4 c1 vbp c1b VIN sg13_lv_pmos w=0.5u l=2u ng=1 as=0.1p ad=0.17p ps=0.9u pd=1.68u
* four half units in series, an eighth of the bias current (about 26 nA), flowing only while t charges
xps t go_n c1 VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xnr t go_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xct t VSS cap_cmim w=15u l=15u
* 340 fF, about 5 us to the inverter trip at tt

* drive the output
xpt tb t VIN VIN sg13_lv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xnt tb t VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
* long devices limit the crossing current while t ramps slowly through the trip point
xo rst_n tb go_n VIN VSS sg13g2_nor2_1
* go_n also enters here, so EN low forces rst_n low at once

* load the wires
xw1 d VSS cparasitic c=3f
xw5 db VSS cparasitic c=2f
xw2 t VSS cparasitic c=3f
xw3 go_n VSS cparasitic c=2f
xw4 rst_n VSS cparasitic c=3f
.ends por
