* Error amplifier core

.subckt ea_core VIN VSS vbp vbpc vbn vbnc vref fb vout cal t0 t1 t2 t3 t4 s1 cm
* first stage, trim and input switches
xota VIN VSS vbp vbpc vbn vbnc in_fb in_ref f1 f2 s1 ota
xdac VIN VSS vbp vref cal t0 t1 t2 t3 t4 f1 f2 trim_dac
xsw VIN VSS vref fb cal in_ref in_fb cal_switch

* switch drive
xinv cal_n cal VIN VSS sg13g2_inv_1

* Miller capacitor
xmc vout cm cap_cmim w=82u l=82u
* 10 pF puts the outer crossover near 30 kHz, below the 95 kHz output pole at no load and 100 pF
xcn cm cal_n s1 VSS sg13_lv_nmos w=32u l=0.13u ng=16 as=5.2p ad=6.4p ps=42u pd=50u
xcp cm cal s1 cm sg13_lv_pmos w=32u l=0.13u ng=16 as=5.2p ad=6.4p ps=42u pd=50u
* Open in calibration so that s1 stays a small node for the comparator. The on-resistance is
* the nulling resistor, and a higher one puts a pole with the driver input capacitance near
* the inner-loop crossover at 0 pF. At ss_cold and 0.9 V, s1 sits mid-rail where body effect
* leaves both devices weak, so the switch is twice the first cut's and the PMOS sits in
* a well of its own tied to cm. The well is reverse biased in calibration, because cm is
* precharged above s1's trip point.

* precharge the Miller plate
xpre VIN cal cm VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
* The plate is held a threshold below VIN during calibration. When the switch closes it lifts s1
* near the driver's turn-on point, so the soft start begins at once without dumping the plate's
* charge onto VOUT. An NMOS follower, because with the plate at VIN the off PMOS of the wide switch
* leaked into s1 at ff_hot and shifted the held code from 15 to 18.
.ends ea_core
