meridian-trim untrimmed input offset against the trim span

.include $ROOT/ip/ea_core.spice

* supply and reference
vsup VIN 0 {vdd}
vref refs 0 0.12
rref refs VREF 10k

* load 1 mA at 0.6 V
rload VOUT 0 600
* A resistor, because an ideal current sink lets the operating point settle with VOUT below
* ground while the pass device sources the whole current in saturation.

* regulator in regulation: cal, az and cmp_en low, drv_en and pass_en high
xbias VIN 0 vbp vbpc vbn vbnc bias_ok bias
xea VIN 0 vbp vbpc vbn vbnc VREF fb VOUT 0 t0 t1 t2 t3 t4 s1 cm ea_core
xtr VIN 0 VOUT cm vbp vbn 0 transient
* The transient path is held disabled. It carries no current at rest beyond leakage (class_b
* bench), and enabled at ss_cold the operating point can settle with its detectors on.
xcmp VIN 0 s1 0 0 cmp comparator
xdrv VIN 0 s1 gate vbp vbn VIN driver
xpass VIN VOUT gate VIN pass_device
xdiv VOUT fb 0 divider
xw1 s1 0 cparasitic c=10f
xw2 gate 0 cparasitic c=20f
xw3 fb 0 cparasitic c=5f

* trim code lines at logic levels
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0

* The direct Newton start fails on every sample and falls back to gmin stepping, so it is
* skipped.
.option noopiter rshunt=1e12

.control
save v(xea.in_fb) v(xea.in_ref) v(VOUT)

* solve at code 00000
op
let d = v(xea.in_fb) - v(xea.in_ref)
set d0 = $&d
set vout0 = $&v(VOUT)

* solve at code 11111
alter vt0 dc = $&vdd_c
alter vt1 dc = $&vdd_c
alter vt2 dc = $&vdd_c
alter vt3 dc = $&vdd_c
alter vt4 dc = $&vdd_c
op
let d = v(xea.in_fb) - v(xea.in_ref)
set d31 = $&d
set vout31 = $&v(VOUT)
echo "codes 0 and 31: fb - vref of $d0 and $d31 V, output $vout0 and $vout31 V"

* reject a solution outside regulation
let lost = abs($d0) gt 0.05 or abs($d31) gt 0.05 or $vout0 lt 0.3 or $vout31 lt 0.3
if lost
  echo "the loop is out of regulation at code 0 or 31"
  quit 1
end

* offset with no differential trim current, and half the trim range
let offset_mv = 1e3*($d0 + $d31)/2
let span_mv = 1e3*abs($d31 - $d0)/2
let offset_over_span = offset_mv/span_mv
print offset_mv
print span_mv
print offset_over_span
.endc

.csparam vdd_c = {vdd}
.end
