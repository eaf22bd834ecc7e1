* Trim DAC

.subckt trim_dac VIN VSS vbp vref cal t0 t1 t2 t3 t4 f1 f2
* reference loop tail
xlt tail vbp VIN VIN sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* half a bias unit, about 0.1 uA at tt

* error pair, VREF against the resistor top
xl1 diode vref tail VIN sg13_lv_pmos w=8u l=8u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.8u
xl2 drive sense tail VIN sg13_lv_pmos w=8u l=8u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.8u
* 64 um2 each, because the loop offset scales every step of the sample (0.6 mV sigma in all)
xl3 diode diode VSS VSS sg13_lv_nmos w=2u l=32u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
xl4 drive diode VSS VSS sg13_lv_nmos w=2u l=32u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
* Narrow and long, so the load runs in moderate inversion, where its threshold mismatch counts less.
* The kit's NMOS has an intrinsic gain near 60 in weak inversion at any length, so the loop gain
* stays near 35 dB and the resistor sits 0.1 to 1.4 mV below VREF over the corners.

* force VREF across the resistor
xfol unit_gate drive sense VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* An NMOS follower keeps the pair output a gate-source drop above 120 mV. A PMOS source would
* need its gate within a threshold of VIN, above the pair's own source at 1.2 V.
xru sense VSS VSS rhigh w=0.5u l=370u
* 1.2 Mohm, 99 nA at tt
xcc drive VSS cap_cmim w=20u l=20u
* 0.6 pF puts the crossover near 200 kHz with 67 to 72 degrees of margin
xmd unit_gate unit_gate VIN VIN sg13_lv_pmos w=12u l=20u ng=24 as=2.43p ad=2.28p ps=22.7u pd=21.1u
* 24 unit fingers, so a unit carries 1/24 of the reference current, 4.2 nA at tt

* bit 0, one unit
xu0 u0 unit_gate VIN VIN sg13_lv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* every unit is a 0.5 um finger of the mirror diode, so the ratio holds in weak inversion
xs0p f1 t0 u0 VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xs0n f2 tb0 u0 VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xi0 tb0 t0 VIN VSS sg13g2_inv_1

* bit 1, two units
xu1 u1 unit_gate VIN VIN sg13_lv_pmos w=1u l=20u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
xs1p f1 t1 u1 VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xs1n f2 tb1 u1 VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xi1 tb1 t1 VIN VSS sg13g2_inv_1

* bit 2, four units
xu2 u2 unit_gate VIN VIN sg13_lv_pmos w=2u l=20u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u
xs2p f1 t2 u2 VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xs2n f2 tb2 u2 VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xi2 tb2 t2 VIN VSS sg13g2_inv_1

* bit 3, eight units
xu3 u3 unit_gate VIN VIN sg13_lv_pmos w=4u l=20u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u
xs3p f1 t3 u3 VSS sg13_lv_nmos w=0.6u l=0.5u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xs3n f2 tb3 u3 VSS sg13_lv_nmos w=0.6u l=0.5u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xi3 tb3 t3 VIN VSS sg13g2_inv_1

* bit 4, sixteen units
xu4 u4 unit_gate VIN VIN sg13_lv_pmos w=8u l=20u ng=16 as=1.67p ad=1.52p ps=15.7u pd=14.1u
xs4p f1 t4 u4 VSS sg13_lv_nmos w=1.2u l=0.5u ng=1 as=0.36p ad=0.36p ps=3.6u pd=3.6u
xs4n f2 tb4 u4 VSS sg13_lv_nmos w=1.2u l=0.5u ng=1 as=0.36p ad=0.36p ps=3.6u pd=3.6u
xi4 tb4 t4 VIN VSS sg13g2_inv_1
* a bit high steers its units into f1, which pulls s1 down

* half-step shift while cal is high
xu5 u5 unit_gate VIN VIN sg13_lv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* A finger of the mirror like bit 0. A code step moves one unit from f2 to f1, so one unit into
* f2 during the comparison acts as half a step down, and the search ends on the code nearest
* the null instead of the one below it. Being a unit, it follows the step over the corners.
xs5n f2 cal u5 VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* bit 0's switch
xs5r VSS cal u5 VIN sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* In regulation the unit flows to VSS through this PMOS, so its current never stops and u5 rests
* near a PMOS threshold (0.29 to 0.43 V). The off f2 switch then has its gate 0.2 to 0.27 V
* below its source, as every bit's off switch has. An NMOS here would hold u5 at VSS, and the
* off f2 switch would leak about 3 nA at ff_hot, most of a unit.

* take the unit current back out of the folding nodes
xkp sink_gate unit_gate VIN VIN sg13_lv_pmos w=4u l=20u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u
xkd sink_gate sink_gate VSS VSS sg13_lv_nmos w=8u l=10u ng=16 as=1.67p ad=1.52p ps=15.7u pd=14.1u
xk1 f1 sink_gate VSS VSS sg13_lv_nmos w=15.5u l=10u ng=31 as=3.02p ad=3.02p ps=28.1u pd=28.1u
xk2 f2 sink_gate VSS VSS sg13_lv_nmos w=15.5u l=10u ng=31 as=3.02p ad=3.02p ps=28.1u pd=28.1u
* Each sink takes 15.5 units, half the array, so the folding branches keep their own current.
* Left in them, the array's 92 nA at ss_cold slowed the soft start by a fifth and cut the output
* at READY at 5 mA from 519 to 419 mV. The sinks' mismatch is about 0.1 of a step. At ff_hot the
* diode sits at 40 mV, below saturation, and the sinks take 1.5 times the array, which only adds
* to the folding branches.
.ends trim_dac
