* Transient path

.subckt transient VIN VSS vout cm vbp vbn en
* enable
xinv en_n en VIN VSS sg13g2_inv_1

* bias the fall detector
xbpd bu bu VIN VIN sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbns bu vbn VSS VSS sg13_lv_nmos w=0.3u l=4u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
* about 55 nA at tt, 25 nA at ss_cold
xru bu gu VSS rhigh w=0.5u l=900u
xcu vout gu cap_cmim w=26u l=26u
* 2.5 Mohm and 1 pF hold the detector gate at its bias for about 2.5 us after VOUT moves,
* longer than the 2 us load edge. Slow output changes never reach the detector.

* hold the gate at its bias while disabled
xhun gu en_n bu VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xhup gu en bu VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
* The soft start moves VOUT by 0.6 V, which would leave the detector gates tens of mV off
* their bias for several time constants after the path is enabled at READY.

* detect a falling output
xdu xu gu VIN VIN sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* twice the bias diode, so about 110 nA at rest
xzu xu vbn VSS VSS sg13_lv_nmos w=1.5u l=4u ng=1 as=0.4p ad=0.4p ps=3u pd=3u
* The dead zone. It can sink more than the detector's rest current, so xu rests within
* 30 to 50 mV of VSS and the output device stays off until the detector current rises.
xmu xu xu VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xou cm xu VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Pulls the Miller plate down, about 6.7 times the excess. Minimum length, because a longer
* lv NMOS leaks more when off. It leaks about 5 nA at ff_hot, against the 4 nA of xod.
xeu xu en_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* bias the rise detector
xbnd bd bd VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbps bd vbp VIN VIN sg13_lv_pmos w=0.3u l=4u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xrd bd gd VSS rhigh w=0.5u l=1800u
xcd vout gd cap_cmim w=40u l=40u
* A larger capacitor and resistor than the fall side's, because the overshoot is the larger
* excursion at ff_hot and after a 20 us supply ramp to 1.2 V. 2.4 pF on VOUT and 4.9 Mohm
* give about 12 us. Twice that on the fall side too made the supply ramp worse.

* hold the gate at its bias while disabled
xhdn gd en_n bd VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* detect a rising output
xdd xd gd VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xzd xd vbp VIN VIN sg13_lv_pmos w=2.2u l=4u ng=1 as=0.6p ad=0.6p ps=3.6u pd=3.6u
* A wider dead zone than the fall side's. At 1.5 um the rise detector's current at ss_cold
* already passed it when READY rose.
xmd xd xd VIN VIN sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xod cm xd VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* pushes the Miller plate up
xed xd en VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* sink from VOUT twice what the plate receives
xok ok xd VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* a copy of xod, off with it while en is low
xnk ok ok VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsk vout ok VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.4p ad=0.4p ps=3.4u pd=3.4u
* 1:2. With no load and no load capacitor the Miller capacitor is most of VOUT's capacitance,
* so a push on cm alone would lift VOUT with it, and the rise detector would answer its own
* push. Taking twice the push out of VOUT leaves the two plates with a net loss of charge, so
* VOUT falls while cm rises. Minimum length for speed, as xod.

* wire loads
xw1 gu VSS cparasitic c=3f
xw2 gd VSS cparasitic c=3f
xw3 xu VSS cparasitic c=2f
xw4 xd VSS cparasitic c=2f
xw5 bu VSS cparasitic c=2f
xw6 bd VSS cparasitic c=2f
xw7 ok VSS cparasitic c=2f
.ends transient
