Amplifier core trim step, output held

.include $ROOT/ip/bias.spice
.include $ROOT/ip/ea_core.spice

* feed the supply, reference, feedback input and bias
vvin VIN 0 {vdd}
vref_src ref_s 0 0.12
rref ref_s vref 10k
vfb fb_s 0 0.12
rfb fb_s fb 10k
xb VIN 0 vbp vbpc vbn vbnc bias_ok bias

* drive cal and the code through kit buffers, as the controller does
.param a4=1 a3=0 a2=0 a1=0 a0=0
vcal cal_s 0 0
vt4 t4_s 0 {a4*vdd}
vt3 t3_s 0 {a3*vdd}
vt2 t2_s 0 {a2*vdd}
vt1 t1_s 0 {a1*vdd}
vt0 t0_s 0 {a0*vdd}
xbcal cal cal_s VIN 0 sg13g2_buf_1
xbt4 t4 t4_s VIN 0 sg13g2_buf_1
xbt3 t3 t3_s VIN 0 sg13g2_buf_1
xbt2 t2 t2_s VIN 0 sg13g2_buf_1
xbt1 t1 t1_s VIN 0 sg13g2_buf_1
xbt0 t0 t0_s VIN 0 sg13g2_buf_1

* hold the output node near the driver's turn-on point and the Miller plate at 0.6 V
vs1 s1 0 0.5
vvout vout 0 0.6
xea VIN 0 vbp vbpc vbn vbnc vref fb vout cal t0 t1 t2 t3 t4 s1 cm ea_core

* Nodes with no DC path of their own stall the operating point at ss_cold, as in the trim bench.
* 1e12 ohm to ground gives them one and adds under 1 pA anywhere.
.option rshunt=1e12

.control
* find the feedback voltage that nulls the output current, for six codes
foreach code 0 1 15 16 30 31
  let c = $code
  let b4 = floor(c/16)
  let b3 = floor(c/8) - 2*floor(c/16)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b0 = c - 2*floor(c/2)
  alterparam a4 = $&b4
  alterparam a3 = $&b3
  alterparam a2 = $&b2
  alterparam a1 = $&b1
  alterparam a0 = $&b0
  reset
  dc vfb 0.1 0.14 50u
  meas dc fbx find v(fb) when i(vs1)=0
  meas dc refx find v(vref) when i(vs1)=0
  let trip = fbx - refx
  set trip$code = $&trip
  echo "code $code: the output current is nulled at fb - vref of $&trip V"
end

* take the worst of three single steps
let step_bottom = abs($trip1 - $trip0)
let step_middle = abs($trip16 - $trip15)
let step_top = abs($trip31 - $trip30)
let step_worst = step_bottom
if step_middle gt step_worst
  let step_worst = step_middle
end
if step_top gt step_worst
  let step_worst = step_top
end
let step_mv = 1000*step_worst
let span_mv = 1000*abs($trip31 - $trip0)/2
print step_mv
print span_mv
.endc
.end
