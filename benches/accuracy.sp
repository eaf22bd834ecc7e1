meridian-trim output accuracy after calibration, with a forced code sweep

.include $ROOT/ip/ea_core.spice
.include $ROOT/ip/controller.spice
.param cload=100p

* supply: ramp, calibrate at vdd, then 0.9 V and 1.2 V plateaus in the transient; vdd in
* the operating points of the forced sweep (their DC values).
* Supply and load move in 20 us ramps and each plateau is measured once it has settled:
* this row is the static accuracy, and the fast steps belong to the line and load_step rows.
* At ss_cold the 5 mA ramp at 0.9 V dips the output to about 0.38 V, and the first stage
* brings it back within 60 us, so that plateau waits 110 us; the others wait 30 us and more.
vsup sup 0 dc {vdd} pwl(0 0 10u {vdd} 250u {vdd} 270u 0.9 470u 0.9 490u 1.2 640u 1.2)
rsup sup VIN 0.5

* reference through 10 kohm, clock through 1 kohm, enable tied to the supply
vref refs 0 0.12
rref refs VREF 10k
vclk clks 0 pulse(0 {vdd} 5u 20n 20n 4.98u 10u)
rclk clks CLK 1k
ren VIN EN 10k

* load off during calibration, then 0 and 5 mA at each supply; 1 mA for the sweep
iload VOUT 0 dc 1m pwl(0 0 320u 0 340u 5m 540u 5m 560u 0 640u 0)
cl VOUT 0 {cload+1f}

* regulator, wired as meridian_trim with the trim bus and the enables through kit muxes
* The muxes belong to the testbench. force is low in the transient, where the controller
* drives every line, and high in the operating points of the sweep, where the muxes set
* the regulator in regulation (cal, az and cmp_en low, drv_en and pass_en high) with a
* forced code: same run, same mismatch.
xbias VIN 0 vbp vbpc vbn vbnc bias_ok bias
xpor VIN 0 vbn vbp bias_ok EN rst_n por
xctl VIN 0 CLK rst_n cmp calc azc cmp_enc drv_enc pass_enc c0 c1 c2 c3 c4 READY controller
xea VIN 0 vbp vbpc vbn vbnc VREF fb VOUT cal t0 t1 t2 t3 t4 s1 cm ea_core
xtr VIN 0 VOUT cm vbp vbn en_tr transient
xcmp VIN 0 s1 az cmp_en cmp comparator
xdrv VIN 0 s1 gate vbp vbn drv_en driver
xpass VIN VOUT gate pass_en pass_device
xdiv VOUT fb 0 divider
xw1 s1 0 cparasitic c=10f
xw2 gate 0 cparasitic c=20f
xw3 fb 0 cparasitic c=5f
xwready READY 0 cparasitic c=20f

* forced code: the sweep sets each bit's DC value
vforce force 0 dc {vdd} pwl(0 0 1 0)
vb0 f0 0 dc 0
vb1 f1 0 dc 0
vb2 f2 0 dc 0
vb3 f3 0 dc 0
vb4 f4 0 dc 0
xm0 t0 c0 f0 force VIN 0 sg13g2_mux2_1
xm1 t1 c1 f1 force VIN 0 sg13g2_mux2_1
xm2 t2 c2 f2 force VIN 0 sg13g2_mux2_1
xm3 t3 c3 f3 force VIN 0 sg13g2_mux2_1
xm4 t4 c4 f4 force VIN 0 sg13g2_mux2_1
xmcal cal calc 0 force VIN 0 sg13g2_mux2_1
xmaz az azc 0 force VIN 0 sg13g2_mux2_1
xmce cmp_en cmp_enc 0 force VIN 0 sg13g2_mux2_1
xmde drv_en drv_enc VIN force VIN 0 sg13g2_mux2_1
xmpe pass_en pass_enc VIN force VIN 0 sg13g2_mux2_1
xmtr en_tr READY 0 force VIN 0 sg13g2_mux2_1
* The sweep holds the transient path disabled. It is class B and off at rest (class_b bench),
* and enabled, an operating point at ss_cold can settle with its detectors on.

* An absolute current tolerance of 10 pA (well below the 0.8 nA of a quarter trim step)
* and 1e12 ohm from every node to ground (about 1 pA at most).
.option abstol=1e-11 rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
save v(sup) v(VOUT) v(t0) v(t1) v(t2) v(t3) v(t4)
* Steps of at most 250 ns: every plateau and the excursion read within 0.1 mV of 100 ns steps,
* in 81% of the time (scratch copies of one ss_cold sample).
tran 100n 640u 0 250n
wrdata accuracy.dat v(sup) v(t0) v(t1) v(t2) v(t3) v(t4)

* output over supply and load, settled part of each plateau
meas tran v1 avg v(VOUT) from=230u to=250u
meas tran v2 avg v(VOUT) from=300u to=320u
meas tran v3 avg v(VOUT) from=450u to=470u
meas tran v4 avg v(VOUT) from=520u to=540u
meas tran v5 avg v(VOUT) from=620u to=640u
let vmin = min(min(min(v1, v2), min(v3, v4)), v5)
let vmax = max(max(max(v1, v2), max(v3, v4)), v5)
let vout_mv = 1e3*vmin
echo "vout_mv = $&vout_mv"
let vout_mv = 1e3*vmax
echo "vout_mv = $&vout_mv"
* largest excursion from 600 mV while supply and load ramp
meas tran ramp_high max v(VOUT) from=250u to=640u
meas tran ramp_low min v(VOUT) from=250u to=640u
let excursion_mv = 1e3*max(ramp_high - 0.6, 0.6 - ramp_low)
echo "excursion_mv = $&excursion_mv"

meas tran vh avg v(sup) from=230u to=250u
set vhigh = $&vh

* forced sweep: the amplifier's input difference in regulation at vdd and 1 mA, for the
* held code and three codes either side, as operating points of the same circuit. The
* difference rises monotonically with the code, so a best code at the edge of the window
* reads as three codes off. Sweeping in the transient stopped runs with a time step too
* small at the forced code changes (see the design failures).
meas tran vlast find v(sup) at=630u
meas tran h0 find v(t0) at=630u
meas tran h1 find v(t1) at=630u
meas tran h2 find v(t2) at=630u
meas tran h3 find v(t3) at=630u
meas tran h4 find v(t4) at=630u
let half = vlast/2
let held = (h0 gt half) + 2*(h1 gt half) + 4*(h2 gt half) + 8*(h3 gt half) + 16*(h4 gt half)
let first = held - 3
if first < 0
  let first = 0
end
let last = held + 3
if last > 31
  let last = 31
end
set code = $&first
set last = $&last
save v(sup) v(xea.in_fb) v(xea.in_ref)
echo "code difference" > sweep.dat
while $code <= $last
  let c = $code
  let x = (c - 2*floor(c/2)) * $vhigh
  alter vb0 dc = $&x
  let x = (floor(c/2) - 2*floor(c/4)) * $vhigh
  alter vb1 dc = $&x
  let x = (floor(c/4) - 2*floor(c/8)) * $vhigh
  alter vb2 dc = $&x
  let x = (floor(c/8) - 2*floor(c/16)) * $vhigh
  alter vb3 dc = $&x
  let x = floor(c/16) * $vhigh
  alter vb4 dc = $&x
  op
  let d = v(xea.in_fb) - v(xea.in_ref)
  echo "$code $&d" >> sweep.dat
  let c = $code + 1
  set code = $&c
end
.endc
.end
