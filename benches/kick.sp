meridian-trim closed-loop current kick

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
xea VIN 0 vbp vbpc vbn vbnc VREF fb VOUT 0 0 0 0 0 VIN s1 cm ea_core
xtr VIN 0 VOUT cm vbp vbn 0 transient
* The transient path is held disabled. It is class B and off at rest (class_b bench), and
* enabled, the operating point at ss_cold can settle with its detectors on, a state that the
* power-up never reaches.
xcmp VIN 0 s1 0 0 cmp comparator
xdrv VIN 0 s1 gate vbp vbn VIN driver
xpass VIN VOUT gate VIN pass_device
xdiv VOUT fb 0 divider

* current kick
ikick VOUT 0 pulse(0 {20u+iload/20} 20u 10n 10n 200n 1)

.control
set wr_singlescale
set wr_vecnames
save v(VOUT)

* kick the closed loop at 20 us
tran 10n 80u
wrdata loop_kick.dat v(VOUT)
.endc
.end
