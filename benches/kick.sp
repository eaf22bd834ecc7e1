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
* At 0.9 V the operating point comes from a 200 us transient from the supplies, as Newton, gmin
* and source stepping fail on the extracted core at ss_cold (Design failures, "Operating points
* at ss_cold on the extracted core", form 5).
if vdd_c < 0.95
  optran 0 0 0 10u 200u 0
end
set wr_singlescale
set wr_vecnames
save v(VOUT)

* kick the closed loop at 20 us. Steps of at most 20 ns resolve ringing up to about 10 MHz; 10 ns
* took twice the time and moved the ratio by under 10% (scratch copies of three tt runs).
tran 20n 80u
wrdata loop_kick.dat v(VOUT)
.endc
.csparam vdd_c = {vdd}
.end
