meridian-trim class-B paths at rest and the push path's peak

.include $ROOT/ip/ea_core.spice

* supply, reference and load
vsup VIN 0 {vdd}
vref refs 0 0.12
rref refs VREF 10k
rload VOUT 0 1e12
cl VOUT 0 100p
* A resistor for the load, because with an ideal sink the operating point can settle with
* VOUT below ground and the pass device sourcing the whole current.

* enable the transient path after the operating point
ven en 0 pwl(0 0 2u 0 2.1u {vdd})

* regulator in regulation, code 10000
xbias VIN 0 vbp vbpc vbn vbnc bias_ok bias
xea VIN 0 vbp vbpc vbn vbnc VREF fb VOUT 0 0 0 0 0 VIN s1 cm ea_core
xtr VIN 0 VOUT cm vbp vbn en transient
xcmp VIN 0 s1 0 0 cmp comparator
xdrv VIN 0 s1 gate vbp vbn VIN driver
xpass VIN VOUT gate VIN pass_device
xdiv VOUT fb 0 divider

* a second driver with its input at VIN and its output held at the 5 mA gate level
xpeak VIN 0 VIN gpeak vbp vbn VIN driver
vgpeak gpeak 0 dc 0

.option rshunt=1e12

.control
* At 0.9 V the operating point comes from a 200 us transient from the supplies, as Newton, gmin
* and source stepping fail on the extracted core at ss_cold (Design failures, "Operating points
* at ss_cold on the extracted core", form 5).
if vdd_c < 0.95
  optran 0 0 0 10u 200u 0
end
save v(gate) @n.xdrv.xpush.nsg13_lv_nmos[ids] @n.xdrv.xd.nsg13_lv_pmos[ids] @n.xtr.xod.nsg13_lv_pmos[ids] @n.xtr.xou.nsg13_lv_nmos[ids]
save v(VOUT) v(s1) v(xea.in_fb) v(xea.in_ref) v(xtr.gu) v(xtr.bu) v(xtr.gd) v(xtr.bd)
echo "state vout_mv difference_mv s1_mv fall_gate_mv rise_gate_mv" > class_b_state.txt

* Rest currents from no load to 5 mA. Each point starts from the operating point with the
* path disabled, where its detector gates are held at their bias, and is read 60 us after
* the path is enabled. At ss_cold an operating point with the path enabled can settle with
* its detectors on, a state that the power-up never reaches.
set push_rest = 0
set net_leak = 0
foreach load 1e12 60k 6k 600 120
  alter rload = $load
  tran 100n 62u
  meas tran push find @n.xdrv.xpush.nsg13_lv_nmos[ids] at=62u
  meas tran diode find @n.xdrv.xd.nsg13_lv_pmos[ids] at=62u
  meas tran source find @n.xtr.xod.nsg13_lv_pmos[ids] at=62u
  meas tran sink find @n.xtr.xou.nsg13_lv_nmos[ids] at=62u
  meas tran g find v(gate) at=62u

  * the state at the operating point and where the currents are read
  foreach at 0 62u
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
    echo "load/$load/at/$at $&vout_mv $&difference_mv $&s1_mv $&fall_mv $&rise_mv" >> class_b_state.txt
    echo "with $load ohm at $at s: VOUT $&vout_mv mV, input difference $&difference_mv mV, s1 $&s1_mv mV"
  end

  let into_cm = source - sink
  echo "with $load ohm: push path $&push A, gate diode $&diode A, transient path into cm $&into_cm A"
  let push_na = 1e9*abs(push)
  if push_na > $push_rest
    set push_rest = $&push_na
  end
  let leak_na = 1e9*abs(into_cm)
  if leak_na > $net_leak
    set net_leak = $&leak_na
  end
  set gate_last = $&g
end
echo "push_rest_na = $push_rest"
echo "cm_leak_na = $net_leak"

* push current with s1 at VIN and the gate at its 5 mA level
alter vgpeak dc = $gate_last
op
let push_peak_ua = 1e6*@n.xpeak.xpush.nsg13_lv_nmos[ids]
echo "push_peak_ua = $&push_peak_ua"
.endc
.csparam vdd_c = {vdd}
.end
