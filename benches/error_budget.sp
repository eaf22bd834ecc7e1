meridian-trim output error budget, nominal devices

.include $ROOT/ip/ea_core.spice

* supply, reference and load set by the control section
vsup VIN 0 dc {vdd}
vref refs 0 0.12
rref refs VREF 10k
rload VOUT 0 1e12
* A resistor for the load, because with an ideal sink the operating point can settle with
* VOUT below ground and the pass device sourcing the whole current.
cl VOUT 0 100p

* controls: calibration state or regulation, and the code
vcal cal 0 dc 0
vaz az 0 dc 0
vcmpen cmp_en 0 dc 0
vdrv drv_en 0 dc {vdd}
vpass pass_en 0 dc {vdd}
vt0 t0 0 dc 0
vt1 t1 0 dc 0
vt2 t2 0 dc 0
vt3 t3 0 dc 0
vt4 t4 0 dc {vdd}

* regulator
xbias VIN 0 vbp vbpc vbn vbnc bias_ok bias
xea VIN 0 vbp vbpc vbn vbnc VREF fb VOUT cal t0 t1 t2 t3 t4 s1 cm ea_core
xtr VIN 0 VOUT cm vbp vbn 0 transient
* The transient path is held disabled. It carries no current at rest beyond leakage (class_b
* bench), and enabled at ss_cold the operating point can settle with its detectors on.
vsense s1 s1c 0
xcmp VIN 0 s1c az cmp_en cmp comparator
xdrv VIN 0 s1 gate vbp vbn drv_en driver
xpass VIN VOUT gate pass_en pass_device
xdiv VOUT fb 0 divider
xw1 s1 0 cparasitic c=10f
xw2 gate 0 cparasitic c=20f
xw3 fb 0 cparasitic c=5f

.option abstol=1e-12 rshunt=1e12


.control
* At 0.9 V the operating point comes from a 200 us transient from the supplies, as Newton, gmin
* and source stepping fail on the extracted core at ss_cold (Design failures, "Operating points
* at ss_cold on the extracted core", form 5).
if vdd_c < 0.95
  optran 0 0 0 10u 200u 0
end
* calibration state at the power-up supply: current from the first stage into the
* zeroed comparator at codes 10000 and 10001
let vh = vdd_c
alter vcal dc = $&vh
alter vaz dc = $&vh
alter vcmpen dc = $&vh
alter vdrv dc = 0
alter vpass dc = 0
alter rload = 1e12
op
let x = i(vsense)
set i16 = $&x
alter vt0 dc = $&vh
op
let x = i(vsense)
set i17 = $&x
echo "calibration currents $i16 and $i17 A"
alter vt0 dc = 0

* regulation at the power-up supply and 1 mA, same codes. Only these states and the line and
* load points below are written out to be checked, as the loop is open in calibration.
echo "state vout_mv difference_mv s1_mv" > error_budget_state.txt
alter vcal dc = 0
alter vaz dc = 0
alter vcmpen dc = 0
alter vdrv dc = $&vh
alter vpass dc = $&vh
alter rload = 600
op
let x = v(xea.in_fb) - v(xea.in_ref)
set d16 = $&x
let x = 5e3*(v(xea.in_ref) - v(VREF))
set ref_mv = $&x
let vout_mv = 1e3*v(vout)
let difference_mv = 1e3*(v(xea.in_fb) - v(xea.in_ref))
let s1_mv = 1e3*v(s1)
echo "code16 $&vout_mv $&difference_mv $&s1_mv" >> error_budget_state.txt
echo "code 10000: VOUT $&vout_mv mV, input difference $&difference_mv mV, s1 $&s1_mv mV"
alter vt0 dc = $&vh
op
let x = v(xea.in_fb) - v(xea.in_ref)
set d17 = $&x
let vout_mv = 1e3*v(vout)
let difference_mv = 1e3*(v(xea.in_fb) - v(xea.in_ref))
let s1_mv = 1e3*v(s1)
echo "code17 $&vout_mv $&difference_mv $&s1_mv" >> error_budget_state.txt
echo "code 10001: VOUT $&vout_mv mV, input difference $&difference_mv mV, s1 $&s1_mv mV"
alter vt0 dc = 0

* the continuous code that calibration would find, and the input difference left at it
let kfrac = -$i16/($i17 - $i16)
let step = $d17 - $d16
let shift_mv = 5e3*($d16 + kfrac*step)
let correction = kfrac*step
set correction = $&correction
let code_cal = 16 + kfrac
echo "code_cal = $&code_cal"
let step_out_mv = 5e3*abs(step)
echo "step_out_mv = $&step_out_mv"
echo "shift_mv = $&shift_mv"
echo "ref_mv = $ref_mv"

* line and load, with the same correction
set worst_lo = 1e3
set worst_hi = -1e3
foreach supply 0.9 1.2
  foreach load 1e12 120
    alter vsup dc = $supply
    alter rload = $load
    op
    let e = 5e3*(v(xea.in_fb) - v(xea.in_ref) + $correction)
    echo "error at $supply V with $load ohm: $&e mV"
    let vout_mv = 1e3*v(vout)
    let difference_mv = 1e3*(v(xea.in_fb) - v(xea.in_ref))
    let s1_mv = 1e3*v(s1)
    echo "supply/$supply/load/$load $&vout_mv $&difference_mv $&s1_mv" >> error_budget_state.txt
    echo "at $supply V with $load ohm: VOUT $&vout_mv mV, input difference $&difference_mv mV, s1 $&s1_mv mV"
    if e < $worst_lo
      set worst_lo = $&e
    end
    if e > $worst_hi
      set worst_hi = $&e
    end
  end
end
echo "line_load_low_mv = $worst_lo"
echo "line_load_high_mv = $worst_hi"

.endc

.csparam vdd_c = {vdd}
.end
