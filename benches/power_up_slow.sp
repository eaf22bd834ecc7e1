meridian-trim power-up from a 1 ms supply ramp, EN held until the supply is in range

.include $ROOT/ip/meridian_trim.spice
.include $ROOT/ip/ea_core.spice
.include $ROOT/ip/controller.spice
.param iload=1m cload=100p tramp=1m

* supply ramp; EN rises once the supply has passed 0.9 V
vsup sup 0 pwl(0 0 {tramp} {vdd})
rsup sup VIN 0.5
ven ens 0 pwl(0 0 {tramp*0.9/vdd} 0 {tramp*0.9/vdd+1u} {vdd})
ren ens EN 10k

vref refs 0 0.12
rref refs VREF 10k
vclk clks 0 pulse(0 {vdd} 5u 20n 20n 4.98u 10u)
rclk clks CLK 1k

xdut VIN 0 VOUT VREF CLK EN READY meridian_trim
rload VOUT 0 {0.6/max(iload, 1e-9)}
cl VOUT 0 {cload+1f}
xwready READY 0 cparasitic c=20f

.control
save v(sup) v(VOUT) v(READY) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4)
tran 200n 1.3m 0 200n
let half = 0.5*vecmax(v(sup))
meas tran vout_end avg v(VOUT) from=1.28m to=1.3m
let vout_mv = 1e3*vout_end
echo "vout_mv = $&vout_mv"
meas tran b0 find v(xdut.t0) at=1.29m
meas tran b1 find v(xdut.t1) at=1.29m
meas tran b2 find v(xdut.t2) at=1.29m
meas tran b3 find v(xdut.t3) at=1.29m
meas tran b4 find v(xdut.t4) at=1.29m
let code = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half) + 16*(b4 gt half)
echo "code = $&code"
.endc
.end
