meridian-trim bias start-up after a supply ramp

.param tramp=10u
.csparam tend={tramp+100u}
.csparam tmeas={tramp+99u}

* ramp the supply of the device under test
vsup sup 0 pwl(0 0 {tramp} {vdd})
rsup sup VIN 0.5
xdut VIN 0 vbp vbpc vbn vbnc bias_ok bias
xload VIN vbp vbpc vbn vbnc consumers
vmeas VIN meas 0
xmeas 0 vbp meas VIN sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwok bias_ok 0 cparasitic c=5f

* power the reference copy from the start and kick it
* The kick pulls 1 uA out of vbpr for 2 us and ends more than 100 us before the measurement.
vsupr supr 0 {vdd}
rsupr supr VINr 0.5
xref VINr 0 vbpr vbpcr vbnr vbncr bias_okr bias
xloadr VINr vbpr vbpcr vbnr vbncr consumers
vmeasr VINr measr 0
xmeasr 0 vbpr measr VINr sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwokr bias_okr 0 cparasitic c=5f
ikick vbpr 0 pulse(0 1u 1u 100n 100n 2u 1)

* load the bias nets as the regulator does
.subckt consumers VIN vbp vbpc vbn vbnc
* amplifier tail, trim DAC loop tail and driver keeper on vbp
xtail 0 vbp VIN VIN sg13_lv_pmos w=5u l=2u ng=5 as=0.9p ad=0.75p ps=9u pd=7.5u
xdac 0 vbp VIN VIN sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkeep 0 vbp VIN VIN sg13_lv_pmos w=0.15u l=9u ng=1 as=0.05p ad=0.05p ps=0.96u pd=0.96u

* folding sinks and NMOS cascodes on vbn and vbnc, and the driver sink
xc1 VIN vbnc f1 0 sg13_lv_nmos w=4u l=4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xs1 f1 vbn n1a 0 sg13_lv_nmos w=16u l=2u ng=16 as=2.7p ad=2.4p ps=26.8u pd=24u
xs1b n1a vbn n1b 0 sg13_lv_nmos w=16u l=2u ng=16 as=2.4p ad=2.4p ps=24u pd=24u
xs1c n1b vbn n1c 0 sg13_lv_nmos w=16u l=2u ng=16 as=2.4p ad=2.4p ps=24u pd=24u
xs1d n1c vbn 0 0 sg13_lv_nmos w=16u l=2u ng=16 as=2.4p ad=2.7p ps=24u pd=26.8u
xc2 VIN vbnc f2 0 sg13_lv_nmos w=4u l=4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xs2 f2 vbn n2a 0 sg13_lv_nmos w=16u l=2u ng=16 as=2.7p ad=2.4p ps=26.8u pd=24u
xs2b n2a vbn n2b 0 sg13_lv_nmos w=16u l=2u ng=16 as=2.4p ad=2.4p ps=24u pd=24u
xs2c n2b vbn n2c 0 sg13_lv_nmos w=16u l=2u ng=16 as=2.4p ad=2.4p ps=24u pd=24u
xs2d n2c vbn 0 0 sg13_lv_nmos w=16u l=2u ng=16 as=2.4p ad=2.7p ps=24u pd=26.8u
xsink VIN vbn 0 0 sg13_lv_nmos w=0.15u l=9u ng=1 as=0.05p ad=0.05p ps=0.96u pd=0.96u

* PMOS cascodes on vbpc, each under a mirror device
xm1 x1 x1 VIN VIN sg13_lv_pmos w=12u l=4u ng=2 as=1.8p ad=1.8p ps=14u pd=14u
xpc1 0 vbpc x1 VIN sg13_lv_pmos w=4u l=4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xm2 x2 x2 VIN VIN sg13_lv_pmos w=12u l=4u ng=2 as=1.8p ad=1.8p ps=14u pd=14u
xpc2 0 vbpc x2 VIN sg13_lv_pmos w=4u l=4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* wire loads of the bias nets
xw1 vbp 0 cparasitic c=20f
xw2 vbn 0 cparasitic c=20f
xw3 vbpc 0 cparasitic c=10f
xw4 vbnc 0 cparasitic c=10f
.ends consumers

.control
save i(vmeas) i(vmeasr)
tran 50n $&tend 0 200n
meas tran idut find i(vmeas) at=$&tmeas
meas tran iref find i(vmeasr) at=$&tmeas
let start_pct = 100*idut/iref
let ibias_ua = 1e6*idut
echo "start_pct = $&start_pct"
echo "ibias_ua = $&ibias_ua"
.endc
.end
