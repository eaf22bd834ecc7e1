meridian-trim output accuracy after calibration, with a forced code sweep

.include $ROOT/ip/ea_core.spice
.include $ROOT/ip/controller.spice
.param cload=100p

* supply: ramp, calibrate at vdd, then 0.9 V and 1.2 V plateaus, back to vdd for the sweep
vsup sup 0 pwl(0 0 10u {vdd} 250u {vdd} 252u 0.9 350u 0.9 352u 1.2 450u 1.2 452u {vdd})
rsup sup VIN 0.5

* reference through 10 kohm, clock through 1 kohm, enable tied to the supply
vref refs 0 0.12
rref refs VREF 10k
vclk clks 0 pulse(0 {vdd} 5u 20n 20n 4.98u 10u)
rclk clks CLK 1k
ren VIN EN 10k

* load off during calibration, then 0 and 5 mA at each supply, 1 mA for the sweep
iload VOUT 0 pwl(0 0 300u 0 302u 5m 400u 5m 402u 0 452u 0 454u 1m)
cl VOUT 0 {cload+1f}

* regulator, wired as meridian_trim with the trim bus through kit muxes
* The muxes belong to the testbench. While force is high they replace the
* held code by the sweep, in the same run and with the same mismatch.
xbias VIN 0 vbp vbpc vbn vbnc bias_ok bias
xpor VIN 0 vbn vbp bias_ok EN rst_n por
xctl VIN 0 CLK rst_n cmp cal az cmp_en drv_en pass_en c0 c1 c2 c3 c4 READY controller
xea VIN 0 vbp vbpc vbn vbnc VREF fb VOUT cal t0 t1 t2 t3 t4 s1 ea_core
xcmp VIN 0 s1 az cmp_en cmp comparator
xdrv VIN 0 s1 gate vbp vbn drv_en driver
xpass VIN VOUT gate pass_en pass_device
xdiv VOUT fb 0 divider
xw1 s1 0 cparasitic c=10f
xw2 gate 0 cparasitic c=20f
xw3 fb 0 cparasitic c=5f
xwready READY 0 cparasitic c=20f

* forced code k from 460 us + 12 us k
vforce force 0 pwl(0 0 460u 0 460.02u {vdd})
vb0 f0 0 pulse(0 {vdd} 472u 20n 20n 11.98u 24u)
vb1 f1 0 pulse(0 {vdd} 484u 20n 20n 23.98u 48u)
vb2 f2 0 pulse(0 {vdd} 508u 20n 20n 47.98u 96u)
vb3 f3 0 pulse(0 {vdd} 556u 20n 20n 95.98u 192u)
vb4 f4 0 pulse(0 {vdd} 652u 20n 20n 191.98u 384u)
xfb0 fb0 f0 VIN 0 sg13g2_buf_1
xm0 t0 c0 fb0 force VIN 0 sg13g2_mux2_1
xfb1 fb1 f1 VIN 0 sg13g2_buf_1
xm1 t1 c1 fb1 force VIN 0 sg13g2_mux2_1
xfb2 fb2 f2 VIN 0 sg13g2_buf_1
xm2 t2 c2 fb2 force VIN 0 sg13g2_mux2_1
xfb3 fb3 f3 VIN 0 sg13g2_buf_1
xm3 t3 c3 fb3 force VIN 0 sg13g2_mux2_1
xfb4 fb4 f4 VIN 0 sg13g2_buf_1
xm4 t4 c4 fb4 force VIN 0 sg13g2_mux2_1

* Some mismatch samples stopped with a time step too small within 40 ns of a forced code change,
* with the sweep's ideal ramps on the mux inputs. The forced bits now pass through kit buffers,
* as the held code does. An absolute current tolerance of 10 pA (well below the 0.8 nA of a
* quarter trim step) and 1e12 ohm from every node to ground (about 1 pA at most) are kept.
.option abstol=1e-11 rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
save v(sup) v(VOUT) v(t0) v(t1) v(t2) v(t3) v(t4) v(xea.in_fb) v(xea.in_ref)
tran 100n 850u 0 100n
wrdata accuracy.dat v(sup) v(t0) v(t1) v(t2) v(t3) v(t4) v(xea.in_fb) v(xea.in_ref)

* output over supply and load, settled part of each plateau
meas tran v1 avg v(VOUT) from=230u to=250u
meas tran v2 avg v(VOUT) from=280u to=300u
meas tran v3 avg v(VOUT) from=330u to=350u
meas tran v4 avg v(VOUT) from=380u to=400u
meas tran v5 avg v(VOUT) from=430u to=450u
let vmin = min(min(min(v1, v2), min(v3, v4)), v5)
let vmax = max(max(max(v1, v2), max(v3, v4)), v5)
let vout_mv = 1e3*vmin
echo "vout_mv = $&vout_mv"
let vout_mv = 1e3*vmax
echo "vout_mv = $&vout_mv"
.endc
.end
