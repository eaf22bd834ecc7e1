* Error amplifier first stage

.subckt ota VIN VSS vbp vbpc vbn vbnc in_fb in_ref f1 f2 s1
* tail
xmt tail vbp VIN VIN sg13_lv_pmos w=5u l=2u ng=5 as=0.9p ad=0.75p ps=9u pd=7.5u
* 1 uA, five fingers of the bias unit so that the ratio holds in weak inversion

* input pair
xm1 f1 in_fb tail VIN sg13_lv_pmos w=20u l=2u ng=4 as=4.5p ad=3.0p ps=30u pd=24u
xm2 f2 in_ref tail VIN sg13_lv_pmos w=20u l=2u ng=4 as=4.5p ad=3.0p ps=30u pd=24u
* 40 um2 each for about 0.8 mV offset sigma; weak inversion at 0.5 uA for gm

* folding sinks
xm3 f1 vbn n3a VSS sg13_lv_nmos w=16u l=2u ng=16 as=2.7p ad=2.4p ps=26.8u pd=24u
xm3b n3a vbn n3b VSS sg13_lv_nmos w=16u l=2u ng=16 as=2.4p ad=2.4p ps=24u pd=24u
xm3c n3b vbn n3c VSS sg13_lv_nmos w=16u l=2u ng=16 as=2.4p ad=2.4p ps=24u pd=24u
xm3d n3c vbn VSS VSS sg13_lv_nmos w=16u l=2u ng=16 as=2.4p ad=2.7p ps=24u pd=26.8u
xm4 f2 vbn n4a VSS sg13_lv_nmos w=16u l=2u ng=16 as=2.7p ad=2.4p ps=26.8u pd=24u
xm4b n4a vbn n4b VSS sg13_lv_nmos w=16u l=2u ng=16 as=2.4p ad=2.4p ps=24u pd=24u
xm4c n4b vbn n4c VSS sg13_lv_nmos w=16u l=2u ng=16 as=2.4p ad=2.4p ps=24u pd=24u
xm4d n4c vbn VSS VSS sg13_lv_nmos w=16u l=2u ng=16 as=2.4p ad=2.7p ps=24u pd=26.8u
* 0.8 uA each from sixteen bias-unit fingers, four in series. The sinks set most of the
* offset, so each has 128 um2, four times the first cut, for half its share of the sigma.

* folding cascodes
xm5 m1 vbnc f1 VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xm6 s1 vbnc f2 VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* long for output resistance; gain near 63 dB with the PMOS cascodes below

* low-voltage cascode mirror
xm7 x1 m1 VIN VIN sg13_lv_pmos w=12u l=4u ng=2 as=1.8p ad=1.8p ps=14u pd=14u
xm8 x2 m1 VIN VIN sg13_lv_pmos w=12u l=4u ng=2 as=1.8p ad=1.8p ps=14u pd=14u
* 48 um2 for matching. Wide, so that with s1 near VIN they leave little drop in triode and s1
* can rise to within 0.1 V of VIN, where the driver is off.
xm9 m1 vbpc x1 VIN sg13_lv_pmos w=4u l=4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xm10 s1 vbpc x2 VIN sg13_lv_pmos w=4u l=4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
.ends ota
