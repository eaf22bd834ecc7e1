meridian-trim output against trim code

.include $ROOT/ip/ea_core.spice

* supply, reference and a 1 mA load
vsup VIN 0 {vdd}
vref refs 0 0.12
rref refs vref_in 10k
rload VOUT 0 600
* A resistor, as in the loop bench: with an ideal sink an operating point can settle with VOUT
* below ground and the pass device sourcing the whole current.
cl VOUT 0 100p

* offset to be trimmed
* The same 5 mV source as in the drift bench, so the output crosses 600 mV at the code that
* calibration would pick for that part rather than at mid-scale.
voff vref_in VREF 5m

* regulator in regulation with the code set by the sweep
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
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
* sweep every code, one operating point each
save v(VOUT) v(xea.in_fb) v(xea.in_ref)
echo "code vout difference" > trim_transfer.dat
set code = 0
while $code <= 31
  let k = $code
  let x = (k % 2)*vdd_c
  alter vt0 dc = $&x
  let x = (floor(k/2) % 2)*vdd_c
  alter vt1 dc = $&x
  let x = (floor(k/4) % 2)*vdd_c
  alter vt2 dc = $&x
  let x = (floor(k/8) % 2)*vdd_c
  alter vt3 dc = $&x
  let x = floor(k/16)*vdd_c
  alter vt4 dc = $&x
  op
  let vo = v(VOUT)
  let d = v(xea.in_fb) - v(xea.in_ref)
  echo "$code $&vo $&d" >> trim_transfer.dat
  let mv = 1e3*vo
  echo "code $code: output $&mv mV"
  destroy all
  let k = $code + 1
  set code = $&k
end
.endc
.csparam vdd_c = {vdd}
.end
