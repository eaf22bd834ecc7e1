meridian-trim output drift over temperature with a fixed code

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
* A 5 mV source in series with the reference stands for the input offset of
* a mismatched part. The source itself does not drift, so the drift printed
* is that of the trim that cancels it, plus that of the regulator.
voff vref_in VREF 5m

* regulator in regulation with the code from the bench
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
* At 0.9 V the operating point is found by a 2 ms transient from the supplies, with Newton, gmin
* and source stepping skipped: on the extracted core at ss_cold all three fail, and ngspice's
* default 10 us transient left VOUT unsettled. Steps of 1 us, because 10 us stopped on a step
* too small at one of the code points. At 1.0 and 1.2 V Newton converges (Design failures,
* "Operating points at ss_cold on the extracted core").
if vdd_c < 0.95
  optran 0 0 0 1u 2m 0
end

* trim at 27 C: a successive-approximation search for the code that brings the output nearest
* 600 mV (the output rises with the code), then the nearer of that code and the next
option temp=27
let code = 0
let bit = 16
let trial = 0
let err = 1
while bit >= 1
  let trial = code + bit
  let c0 = trial % 2
  let c1 = floor(trial/2) % 2
  let c2 = floor(trial/4) % 2
  let c3 = floor(trial/8) % 2
  let c4 = floor(trial/16) % 2
  let x = c0*vdd_c
  alter vt0 dc = $&x
  let x = c1*vdd_c
  alter vt1 dc = $&x
  let x = c2*vdd_c
  alter vt2 dc = $&x
  let x = c3*vdd_c
  alter vt3 dc = $&x
  let x = c4*vdd_c
  alter vt4 dc = $&x
  op
  if v(VOUT) <= 0.6
    let code = trial
  end
  destroy all
  let bit = floor(bit/2)
end
let best = code
let best_err = 1
let k = code
while k <= code + 1
  if k <= 31
    let c0 = k % 2
    let c1 = floor(k/2) % 2
    let c2 = floor(k/4) % 2
    let c3 = floor(k/8) % 2
    let c4 = floor(k/16) % 2
    let x = c0*vdd_c
    alter vt0 dc = $&x
    let x = c1*vdd_c
    alter vt1 dc = $&x
    let x = c2*vdd_c
    alter vt2 dc = $&x
    let x = c3*vdd_c
    alter vt3 dc = $&x
    let x = c4*vdd_c
    alter vt4 dc = $&x
    op
    let err = abs(v(VOUT) - 0.6)
    if k eq code
      let best_err = err
    else
      if err < best_err
        let best = k
      end
    end
    destroy all
  end
  let k = k + 1
end
echo "drift_code = $&best"

* hold that code over temperature
let c0 = best % 2
let c1 = floor(best/2) % 2
let c2 = floor(best/4) % 2
let c3 = floor(best/8) % 2
let c4 = floor(best/16) % 2
let x = c0*vdd_c
alter vt0 dc = $&x
let x = c1*vdd_c
alter vt1 dc = $&x
let x = c2*vdd_c
alter vt2 dc = $&x
let x = c3*vdd_c
alter vt3 dc = $&x
let x = c4*vdd_c
alter vt4 dc = $&x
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
.csparam vdd_c = {vdd}
.end
