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

* trim code lines at logic levels, all five from one source: 0 V is code 00000 and vdd 11111
vtall tall 0 0
et0 t0 0 tall 0 1
et1 t1 0 tall 0 1
et2 t2 0 tall 0 1
et3 t3 0 tall 0 1
et4 t4 0 tall 0 1

* The direct Newton start fails on every sample and falls back to gmin stepping, so it is
* skipped.
.option noopiter rshunt=1e12

.control
save v(xea.in_fb) v(xea.in_ref) v(VOUT)

* Solve at code 00000, then at 11111 as the second point of a DC sweep, which starts from the
* first solution. Two separate operating points took 1.7 times as long (tt, one sample).
* Below 20 C each code is reached instead by a DC sweep of temperature in eight steps from 60 C
* down to the corner's, each step starting from the last solution: at -20 C on the extracted core gmin and
* source stepping fail for some samples, and ngspice's transient fallback leaves the output
* unsettled near 0.41 V, while at 60 C gmin stepping converges. On the samples tried the
* continuation lands within 10 uV of the direct solution where that one converges (Design
* failures, "Offset bench at ss_cold").
if $temp < 20
  let tc = $temp
  let step = (tc - 60)/8
  dc temp 60 $&tc $&step
  let dd = v(xea.in_fb) - v(xea.in_ref)
  let last = length(dd) - 1
  let x = dd[last]
  set d0 = $&x
  let x = v(VOUT)[last]
  set vout0 = $&x
  let t = "temp-sweep"
  if abs(t[last] - tc) gt 0.01
    echo "the temperature sweep stopped before the corner's temperature"
    quit 1
  end
  alter vtall dc = $&vdd_c
  dc temp 60 $&tc $&step
  let dd = v(xea.in_fb) - v(xea.in_ref)
  let last = length(dd) - 1
  let x = dd[last]
  set d31 = $&x
  let x = v(VOUT)[last]
  set vout31 = $&x
  let t = "temp-sweep"
  if abs(t[last] - tc) gt 0.01
    echo "the temperature sweep stopped before the corner's temperature"
    quit 1
  end
else
  dc vtall 0 $&vdd_c $&vdd_c
  let dd = v(xea.in_fb) - v(xea.in_ref)
  let vo = v(VOUT)
  let last = length(dd) - 1
  if last lt 1
    echo "the sweep stopped before code 11111"
    quit 1
  end
  let x = dd[0]
  set d0 = $&x
  let x = dd[last]
  set d31 = $&x
  let x = vo[0]
  set vout0 = $&x
  let x = vo[last]
  set vout31 = $&x
end
echo "codes 0 and 31: fb - vref of $d0 and $d31 V, output $vout0 and $vout31 V"

* reject a solution outside regulation: at ss_cold on the extracted core, where gmin and source
* stepping fail, ngspice's 10 us transient fallback can leave VOUT near 0.41 V
let lost = abs($d0) gt 0.05 or abs($d31) gt 0.05 or abs($vout0 - 0.6) gt 0.1 or abs($vout31 - 0.6) gt 0.1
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
