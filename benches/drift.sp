meridian-trim output drift over temperature with a fixed code

.include $ROOT/ip/ea_core.spice
.param b0=0 b1=0 b2=0 b3=0 b4=1

* supply, reference and a 1 mA load
vsup VIN 0 {vdd}
vref refs 0 0.12
rref refs vref_in 10k
iload VOUT 0 1m
cl VOUT 0 100p

* offset to be trimmed
* A 5 mV source in series with the reference stands for the input offset of
* a mismatched part. The source itself does not drift, so the drift printed
* is that of the trim that cancels it, plus that of the regulator.
voff vref_in VREF 5m

* regulator in regulation with the code from the bench
vt0 t0 0 {b0*vdd}
vt1 t1 0 {b1*vdd}
vt2 t2 0 {b2*vdd}
vt3 t3 0 {b3*vdd}
vt4 t4 0 {b4*vdd}
xbias VIN 0 vbp vbpc vbn vbnc bias_ok bias
xea VIN 0 vbp vbpc vbn vbnc VREF fb VOUT 0 t0 t1 t2 t3 t4 s1 cm ea_core
xtr VIN 0 VOUT cm vbp vbn 0 transient
* The transient path is held disabled. It is class B and off at rest (class_b bench), and
* enabled, the operating point at ss_cold can settle with its detectors on, a state that the
* power-up never reaches.
xcmp VIN 0 s1 0 0 cmp comparator
xdrv VIN 0 s1 gate vbp vbn VIN driver
xpass VIN VOUT gate VIN pass_device
xdiv VOUT fb 0 divider

.control
* trim at 27 C: the code that brings the output nearest 600 mV
option temp=27
let best = 0
let best_err = 1
let k = 0
while k < 32
  let c0 = k % 2
  let c1 = floor(k/2) % 2
  let c2 = floor(k/4) % 2
  let c3 = floor(k/8) % 2
  let c4 = floor(k/16) % 2
  alterparam b0 = $&c0
  alterparam b1 = $&c1
  alterparam b2 = $&c2
  alterparam b3 = $&c3
  alterparam b4 = $&c4
  reset
  op
  let err = abs(v(VOUT) - 0.6)
  if err < best_err
    let best_err = err
    let best = k
  end
  destroy all
  let k = k + 1
end
echo "drift_code = $&best"

* hold that code over temperature
let c0 = best % 2
let c1 = floor(best/2) % 2
let c2 = floor(best/4) % 2
let c3 = floor(best/8) % 2
let c4 = floor(best/16) % 2
alterparam b0 = $&c0
alterparam b1 = $&c1
alterparam b2 = $&c2
alterparam b3 = $&c3
alterparam b4 = $&c4
reset
let vlo = 10
let vhi = -10
foreach t -20 27 85
  option temp=$t
  op
  let vo = v(VOUT)
  let vout_mv = 1e3*vo
  echo "vout_at_temp_mv = $&vout_mv"
  if vo < vlo
    let vlo = vo
  end
  if vo > vhi
    let vhi = vo
  end
  destroy all
end
let drift_pct = 100*(vhi - vlo)/0.6
echo "drift_pct = $&drift_pct"
.endc
.end
