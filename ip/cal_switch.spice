* Input switches and soft start

.subckt cal_switch VIN VSS vref fb cal in_ref in_fb
* invert cal
xinv cal_n cal VIN VSS sg13g2_inv_1

* tie both inputs to vref during calibration
xsr vref cal in_ref VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsf vref cal in_fb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* The signals stay below 0.2 V, so one NMOS is fully on even at 0.9 V. Minimum length,
* because an lv NMOS leaks more when off as it gets longer.

* pass fb in regulation
xpf fb cal_n in_fb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* filter vref onto in_ref
xr1 vref r1 VSS rhigh w=0.5u l=154u
xr2 r1 r2 VSS rhigh w=0.5u l=154u
xr3 r2 r3 VSS rhigh w=0.5u l=154u
xr4 r3 in_ref VSS rhigh w=0.5u l=154u
* 2 Mohm in four segments
xc1 in_ref bottom cap_cmim w=35u l=35u
* 1.8 pF, which with the amplifier input gives 3.7 us at tt and 5.6 us at ss_cold

* switch the bottom plate from vref to VSS when calibration ends
xb1 bottom cal vref VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xb2 bottom cal_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* The capacitor is held empty during calibration, so in_ref drops near VSS when cal falls and
* then rises to vref. No switch that is on touches in_ref in regulation, so no gate current
* of an on switch flows through the 2 Mohm, and the off switch xsr has no voltage across it.
.ends cal_switch
