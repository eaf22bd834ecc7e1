meridian-trim loop gain and kick

.include $ROOT/ip/ea_core.spice
.param iload=0 cload=100p

* supply, reference and load
vsup VIN 0 {vdd}
vref refs 0 0.12
rref refs VREF 10k
rload VOUT 0 {0.6/max(iload, 1e-12)}
* A resistor for the load, because with an ideal sink the operating point can settle with
* VOUT below ground and the pass device sourcing the whole current (extracted core, ss_cold).
cl VOUT 0 {cload+1f}

* regulator in regulation, code 10000
xbias VIN 0 vbp vbpc vbn vbnc bias_ok bias
xea VIN 0 vbp vbpc vbn vbnc VREF fbx VOUT 0 0 0 0 0 VIN s1 cm ea_core
xtr VIN 0 VOUT cm vbp vbn 0 transient
* The transient path is held disabled. It is class B and off at rest (class_b bench), and
* enabled, the operating point at ss_cold can settle with its detectors on, a state that the
* power-up never reaches.
xcmp VIN 0 s1 0 0 cmp comparator
xdrv VIN 0 s1d gate vbp vbn VIN driver
xpass VIN VOUT gate VIN pass_device
xdiv VOUT fb 0 divider

* breaks at the feedback node and at the driver input, each with a voltage
* and a current injection (Middlebrook), so that loading at either side is exact
* The driver input lies inside both the outer loop and the Miller loop, so
* its break sees every loop that the compensation closes.
vfb fbx fb dc 0 ac 0
ifb 0 fbx dc 0 ac 0
vs1 s1d s1 dc 0 ac 0
is1 0 s1d dc 0 ac 0


.control
* At 0.9 V the operating point comes from a 200 us transient from the supplies, as Newton, gmin
* and source stepping fail on the extracted core at ss_cold (Design failures, "Operating points
* at ss_cold on the extracted core", form 5).
if vdd_c < 0.95
  optran 0 0 0 10u 200u 0
end
set wr_singlescale
set wr_vecnames
save v(VOUT) v(fb) v(fbx) v(s1) v(s1d) i(vs1) i(vfb)
op

* outer loop at the feedback node
alter vfb acmag=1
ac dec 20 0.01 1G
wrdata loop_fb_v.dat v(fb) v(fbx)
alter vfb acmag=0
alter ifb acmag=1
ac dec 20 0.01 1G
wrdata loop_fb_i.dat i(vfb)
alter ifb acmag=0

* inner loops at the driver input
alter vs1 acmag=1
ac dec 20 0.01 1G
wrdata loop_s1_v.dat v(s1) v(s1d)
alter vs1 acmag=0
alter is1 acmag=1
ac dec 20 0.01 1G
wrdata loop_s1_i.dat i(vs1)
alter is1 acmag=0

.endc
.csparam vdd_c = {vdd}
.end
