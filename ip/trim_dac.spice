* Trim DAC

.subckt trim_dac VIN VSS vbp t0 t1 t2 t3 t4 f1 f2
* bit 0, one unit
xa0 a0 vbp VIN VIN sg13_lv_pmos w=0.3u l=9u ng=1 as=0.09p ad=0.05p ps=1.2u pd=0.7u
xb0 b0 vbp a0 VIN sg13_lv_pmos w=0.3u l=9u ng=1 as=0.05p ad=0.05p ps=0.7u pd=0.7u
xc0 c0 vbp b0 VIN sg13_lv_pmos w=0.3u l=9u ng=1 as=0.05p ad=0.05p ps=0.7u pd=0.7u
xd0 u0 vbp c0 VIN sg13_lv_pmos w=0.3u l=9u ng=1 as=0.05p ad=0.09p ps=0.7u pd=1.2u
* four in series make 0.3/36 um, 1/60 of the bias unit, about 3.3 nA, for a 0.6 mV step at tt
xs0p f1 t0 u0 VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xs0n f2 tb0 u0 VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xi0 tb0 t0 VIN VSS sg13g2_inv_1

* bit 1, two units
xa1 a1 vbp VIN VIN sg13_lv_pmos w=0.6u l=9u ng=2 as=0.14p ad=0.09p ps=2.0u pd=1.4u
xb1 b1 vbp a1 VIN sg13_lv_pmos w=0.6u l=9u ng=2 as=0.09p ad=0.09p ps=1.4u pd=1.4u
xc1 c1 vbp b1 VIN sg13_lv_pmos w=0.6u l=9u ng=2 as=0.09p ad=0.09p ps=1.4u pd=1.4u
xd1 u1 vbp c1 VIN sg13_lv_pmos w=0.6u l=9u ng=2 as=0.09p ad=0.14p ps=1.4u pd=2.0u
xs1p f1 t1 u1 VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xs1n f2 tb1 u1 VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xi1 tb1 t1 VIN VSS sg13g2_inv_1

* bit 2, four units
xa2 a2 vbp VIN VIN sg13_lv_pmos w=1.2u l=9u ng=4 as=0.27p ad=0.18p ps=3.6u pd=2.4u
xb2 b2 vbp a2 VIN sg13_lv_pmos w=1.2u l=9u ng=4 as=0.18p ad=0.18p ps=2.4u pd=2.4u
xc2 c2 vbp b2 VIN sg13_lv_pmos w=1.2u l=9u ng=4 as=0.18p ad=0.18p ps=2.4u pd=2.4u
xd2 u2 vbp c2 VIN sg13_lv_pmos w=1.2u l=9u ng=4 as=0.18p ad=0.27p ps=2.4u pd=3.6u
xs2p f1 t2 u2 VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xs2n f2 tb2 u2 VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xi2 tb2 t2 VIN VSS sg13g2_inv_1

* bit 3, eight units
xa3 a3 vbp VIN VIN sg13_lv_pmos w=2.4u l=9u ng=8 as=0.54p ad=0.36p ps=7.2u pd=4.8u
xb3 b3 vbp a3 VIN sg13_lv_pmos w=2.4u l=9u ng=8 as=0.36p ad=0.36p ps=4.8u pd=4.8u
xc3 c3 vbp b3 VIN sg13_lv_pmos w=2.4u l=9u ng=8 as=0.36p ad=0.36p ps=4.8u pd=4.8u
xd3 u3 vbp c3 VIN sg13_lv_pmos w=2.4u l=9u ng=8 as=0.36p ad=0.54p ps=4.8u pd=7.2u
xs3p f1 t3 u3 VSS sg13_lv_nmos w=0.6u l=0.5u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xs3n f2 tb3 u3 VSS sg13_lv_nmos w=0.6u l=0.5u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xi3 tb3 t3 VIN VSS sg13g2_inv_1

* bit 4, sixteen units
xa4 a4 vbp VIN VIN sg13_lv_pmos w=4.8u l=9u ng=16 as=1.08p ad=0.72p ps=14.4u pd=9.6u
xb4 b4 vbp a4 VIN sg13_lv_pmos w=4.8u l=9u ng=16 as=0.72p ad=0.72p ps=9.6u pd=9.6u
xc4 c4 vbp b4 VIN sg13_lv_pmos w=4.8u l=9u ng=16 as=0.72p ad=0.72p ps=9.6u pd=9.6u
xd4 u4 vbp c4 VIN sg13_lv_pmos w=4.8u l=9u ng=16 as=0.72p ad=1.08p ps=9.6u pd=14.4u
xs4p f1 t4 u4 VSS sg13_lv_nmos w=1.2u l=0.5u ng=1 as=0.36p ad=0.36p ps=3.6u pd=3.6u
xs4n f2 tb4 u4 VSS sg13_lv_nmos w=1.2u l=0.5u ng=1 as=0.36p ad=0.36p ps=3.6u pd=3.6u
xi4 tb4 t4 VIN VSS sg13g2_inv_1
* a bit high steers its units into f1, which pulls s1 down

* wire loads
xw0 u4 VSS cparasitic c=2f
xw1 u3 VSS cparasitic c=1f
.ends trim_dac
