* Error amplifier core

.subckt ea_core VIN VSS vbp vbpc vbn vbnc vref fb vout cal t0 t1 t2 t3 t4 s1
* first stage, trim and input switches
xota VIN VSS vbp vbpc vbn vbnc in_fb in_ref f1 f2 s1 ota
xdac VIN VSS vbp t0 t1 t2 t3 t4 f1 f2 trim_dac
xsw VIN VSS vref fb cal in_ref in_fb cal_switch

* switch drive
xinv cal_n cal VIN VSS sg13g2_inv_1

* Miller capacitor
xmc cm s1 cap_cmim w=82u l=82u
* 10 pF puts the outer crossover near 30 kHz, below the 95 kHz output pole at no load and 100 pF
xcn vout cal_n cm VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=0.7p ad=0.9p ps=5.8u pd=7.6u
xcp vout cal cm VIN sg13_lv_pmos w=4u l=0.13u ng=2 as=0.7p ad=0.9p ps=5.8u pd=7.6u
* about 5 kohm on, the nulling resistor; open in calibration so that s1 stays a small node for the comparator

* wire loads
xw1 cm VSS cparasitic c=20f
xw2 in_fb VSS cparasitic c=3f
xw3 in_ref VSS cparasitic c=3f
xw4 s1 VSS cparasitic c=5f
.ends ea_core
