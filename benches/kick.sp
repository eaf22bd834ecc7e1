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

* enable the transient path after the operating point
ven en 0 pwl(0 0 2u 0 2.1u {vdd})
* The operating point is found with the path disabled, where its detector gates are held at
* their bias. At ss_cold an operating point with the path enabled can settle with its
* detectors on, a state that the power-up never reaches.

* regulator in regulation, code 10000
xbias VIN 0 vbp vbpc vbn vbnc bias_ok bias
xea VIN 0 vbp vbpc vbn vbnc VREF fb VOUT 0 0 0 0 0 VIN s1 cm ea_core
xtr VIN 0 VOUT cm vbp vbn en transient
xcmp VIN 0 s1 0 0 cmp comparator
xdrv VIN 0 s1 gate vbp vbn VIN driver
xpass VIN VOUT gate VIN pass_device
xdiv VOUT fb 0 divider

* current kick, 28 us after the enable, about two time constants of the rise detector's gate
ikick VOUT 0 pulse(0 {20u+iload/20} 30u 10n 10n 200n 1)

.control
* At 0.9 V the operating point comes from a 200 us transient from the supplies, as Newton, gmin
* and source stepping fail on the extracted core at ss_cold (Design failures, "Operating points
* at ss_cold on the extracted core", form 5).
if vdd_c < 0.95
  optran 0 0 0 10u 200u 0
end
set wr_singlescale
set wr_vecnames
save v(VOUT) v(s1) v(xea.in_fb) v(xea.in_ref) v(xtr.gu) v(xtr.bu) v(xtr.gd) v(xtr.bd)

* kick the closed loop at 30 us. Steps of at most 20 ns resolve ringing up to about 10 MHz; 10 ns
* took twice the time and moved the ratio by under 10% (scratch copies of three tt runs).
tran 20n 90u
wrdata loop_kick.dat v(VOUT)

* the state at the operating point and just before the kick
echo "state vout_mv difference_mv s1_mv fall_gate_mv rise_gate_mv" > kick_state.txt
foreach at 0 29.9u
  meas tran state_vout find v(vout) at=$at
  meas tran state_fb find v(xea.in_fb) at=$at
  meas tran state_ref find v(xea.in_ref) at=$at
  meas tran state_s1 find v(s1) at=$at
  meas tran state_fall find v(xtr.gu) at=$at
  meas tran state_fall_bias find v(xtr.bu) at=$at
  meas tran state_rise find v(xtr.gd) at=$at
  meas tran state_rise_bias find v(xtr.bd) at=$at
  let vout_mv = 1e3*state_vout
  let difference_mv = 1e3*(state_fb - state_ref)
  let s1_mv = 1e3*state_s1
  let fall_mv = 1e3*(state_fall - state_fall_bias)
  let rise_mv = 1e3*(state_rise - state_rise_bias)
  echo "at_$at $&vout_mv $&difference_mv $&s1_mv $&fall_mv $&rise_mv" >> kick_state.txt
  echo "at $at s: VOUT $&vout_mv mV, input difference $&difference_mv mV, s1 $&s1_mv mV"
end
.endc
.csparam vdd_c = {vdd}
.end
