Trim DAC step and span, comparator decisions

.include $ROOT/ip/ea_core.spice

* feed the supply, reference and bias
vvin VIN 0 {vdd}
vref_src ref_s 0 0.12
rref ref_s vref 10k
xb VIN 0 vbp vbpc vbn vbnc bias_ok bias

* drive the controls through kit buffers, as the controller does
.param calv=0 a4=1 a3=0 a2=0 a1=0 a0=0
vcal cal_s 0 {calv*vdd}
vcmpen cmp_en_s 0 {vdd}
vdrven drv_en_s 0 0
vpassen pass_en_s 0 0
vaz az_s 0 dc {vdd} pulse(0 {vdd} 0 1n 1n 5u 10u)
vt4 t4_s 0 dc {a4*vdd} pwl(0 {vdd} 20u {vdd} 20.001u 0 30u 0 30.001u {vdd})
vt3 t3_s 0 dc {a3*vdd} pwl(0 {vdd} 10u {vdd} 10.001u 0)
vt2 t2_s 0 dc {a2*vdd} pwl(0 {vdd} 10u {vdd} 10.001u 0)
vt1 t1_s 0 dc {a1*vdd} pwl(0 {vdd} 10u {vdd} 10.001u 0)
vt0 t0_s 0 dc {a0*vdd} pwl(0 {vdd} 10u {vdd} 10.001u 0)
xbcal cal cal_s VIN 0 sg13g2_buf_1
xbcmpen cmp_en cmp_en_s VIN 0 sg13g2_buf_1
xbdrven drv_en drv_en_s VIN 0 sg13g2_buf_1
xbpassen pass_en pass_en_s VIN 0 sg13g2_buf_1
xbaz az az_s VIN 0 sg13g2_buf_1
xbt4 t4 t4_s VIN 0 sg13g2_buf_1
xbt3 t3 t3_s VIN 0 sg13g2_buf_1
xbt2 t2 t2_s VIN 0 sg13g2_buf_1
xbt1 t1 t1_s VIN 0 sg13g2_buf_1
xbt0 t0 t0_s VIN 0 sg13g2_buf_1

* place the amplifier core, the comparator and the stages that load them
xea VIN 0 vbp vbpc vbn vbnc vref fb vout cal t0 t1 t2 t3 t4 s1_out cm ea_core
xtr VIN 0 vout cm vbp vbn drv_en transient
vsense s1_out s1 0
xcmp VIN 0 s1 az cmp_en cmp comparator
xdrv VIN 0 s1 gate vbp vbn drv_en driver
xpass VIN vout gate pass_en pass_device
xdiv vout fb 0 divider
xload cmp_in cmp VIN 0 sg13g2_buf_1
xw1 s1 0 cparasitic c=10f
xw2 gate 0 cparasitic c=20f
xw3 fb 0 cparasitic c=5f

* break the loop at VOUT
.param rvo=100
vvout vout_s 0 0.6
rvout vout_s vout {rvo}

* inject a residual current into s1, 1 nA per volt
.param rinj=1e15 vinja=0 vinjb=0
vinj inj_s 0 dc 0 pwl(0 {vinja} 20u {vinja} 20.001u {vinjb})
rinj inj_s s1_out {rinj}

* The open Miller plate and the disabled driver leave nodes with no DC path at ss_cold, and the
* operating point then fails. 1e12 ohm to ground gives them one and adds under 1 pA anywhere.
.option rshunt=1e12

.control
* null the amplifier current into the zeroed comparator with cal low, for six codes
alterparam calv = 0
alterparam rvo = 100
alterparam rinj = 1e15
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
  dc vvout 0.45 0.75 2m
  meas dc fbx find v(fb) when i(vsense)=0
  meas dc refx find v(vref) when i(vsense)=0
  let trip = fbx - refx
  set trip$code = $&trip
  echo "code $code: the amplifier is nulled at fb - vref of $&trip V"
end

* take the worst of three single steps, and half the full range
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

* measure the amplifier current into the zeroed comparator with cal high, codes 10000 and 10001
alterparam calv = 1
alterparam rvo = 1e12
alterparam a4 = 1
alterparam a3 = 0
alterparam a2 = 0
alterparam a1 = 0
foreach lsb 0 1
  alterparam a0 = $lsb
  reset
  op
  let iota = i(vsense)
  let vtrip = v(s1)
  set iota$lsb = $&iota
  set vtrip$lsb = $&vtrip
end
let quarter = abs($iota1 - $iota0)/4
echo "code 16 drives $iota0 A into s1 at $vtrip0 V, a quarter step is $&quarter A"

* decide after the opposite full-scale code, then at code 10000 with a quarter step either way
let va = $vtrip0 + (quarter - $iota0)*1e9
let vb = $vtrip0 - (quarter + $iota0)*1e9
alterparam vinja = $&va
alterparam vinjb = $&vb
alterparam rinj = 1e9
alterparam a0 = 0
reset
tran 20n 40u
meas tran cmp_full_low find v(cmp) at=9.95u
meas tran cmp_above find v(cmp) at=19.95u
meas tran cmp_full_high find v(cmp) at=29.95u
meas tran cmp_below find v(cmp) at=39.95u
let half_level = vdd_c/2
let decisions_ok = (cmp_full_low gt half_level) and (cmp_above lt half_level) and (cmp_full_high lt half_level) and (cmp_below gt half_level)
print decisions_ok
.endc

.csparam vdd_c = {vdd}
.end
