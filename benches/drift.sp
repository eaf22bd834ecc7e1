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
* Every operating point is at 27 C, where Newton, gmin or source stepping converge at each corner.
* At 0.9 V the fallback after them is a 2 ms transient from the supplies with 1 us steps, not
* ngspice's 10 us one, which can leave the output unsettled on the extracted core (Design
* failures, "Operating points at ss_cold on the extracted core", form 6).
if vdd_c < 0.95
  optran 1 1 1 1u 2m 0
end

* trim at 27 C: a successive-approximation search for the code that brings the output nearest
* 600 mV (the output rises with the code), then the nearer of that code and the next. One loop
* applies every code: stage 0 is the search, 1 the code found, 2 the next code, and 3 sets the
* code kept, with no operating point.
set tcorner = $temp
option temp=27
let code = 0
let bit = 16
let stage = 0
let best = 0
let err = 1
let k = 0
let x = 0
let vo = 0
let done = 0
while done eq 0
  if stage eq 0
    let k = code + bit
  else
    if stage eq 1
      let k = code
    else
      if stage eq 2
        let k = code + 1
      else
        let k = best
      end
    end
  end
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
  if stage eq 3
    let done = 1
  else
    op
    let vo = v(VOUT)
    destroy all
    if stage eq 0
      if vo <= 0.6
        let code = k
      end
      let bit = floor(bit/2)
      if bit < 1
        let best = code
        let stage = 1
        if code eq 31
          let stage = 3
        end
      end
    else
      if stage eq 1
        let err = abs(vo - 0.6)
        let stage = 2
      else
        if abs(vo - 0.6) < err
          let best = k
        end
        let stage = 3
      end
    end
  end
end
echo "drift_code = $&best"

* hold that code from 27 C up to 85 C and down to -20 C, as two DC sweeps of temperature in ten
* steps each, every step starting from the last solution: an operating point found afresh at
* -20 C is the one that fails on the extracted core. The drift is the spread of the output over
* every temperature of both sweeps.
option temp=$tcorner
let vlo = 10
let vhi = -10
foreach tend 85 -20
  let step = ($tend - 27)/10
  dc temp 27 $tend $&step
  let t = "temp-sweep"
  let last = length(t) - 1
  if abs(t[last] - $tend) gt 0.01
    echo "the temperature sweep stopped before $tend C"
    quit 1
  end
  let vs = v(VOUT)
  if vecmin(vs) < vlo
    let vlo = vecmin(vs)
  end
  if vecmax(vs) > vhi
    let vhi = vecmax(vs)
  end
  let x0 = 1e3*vs[0]
  let x1 = 1e3*vs[last]
  echo "output $&x0 mV at 27 C and $&x1 mV at $tend C"
  destroy all
end
let drift_pct = 100*(vhi - vlo)/0.6
echo "drift_pct = $&drift_pct"
.endc
.csparam vdd_c = {vdd}
.end
