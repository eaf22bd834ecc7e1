meridian-trim power-up, calibration and regulation

.include $ROOT/ip/meridian_trim.spice
.include $ROOT/ip/ea_core.spice
.include $ROOT/ip/controller.spice
.param iload=1m cload=100p tramp=10u tclk=5u

* supply ramp from 0 V
vsup sup 0 pwl(0 0 {tramp} {vdd})
rsup sup VIN 0.5

* reference through 10 kohm
vref refs 0 0.12
rref refs VREF 10k

* 100 kHz clock through 1 kohm, 20 ns edges, first rising edge at tclk
vclk clks 0 pulse(0 {vdd} {tclk} 20n 20n 4.98u 10u)
rclk clks CLK 1k

* enable tied to the supply
ren VIN EN 10k

* regulator with its load
xdut VIN 0 VOUT VREF CLK EN READY meridian_trim
rload VOUT 0 {0.6/max(iload, 1e-9)}
cl VOUT 0 {cload+1f}
xwready READY 0 cparasitic c=20f

.control
set wr_singlescale
set wr_vecnames
save v(sup) v(VOUT) v(READY) v(CLK) v(xdut.pass_en) v(xdut.rst_n) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4)
* Steps of at most 50 ns. With 100 ns the run at ss_cold, 5 mA and a clock delay of 0.8 us
* stopped on a time step too small at 6.8 us, during the supply ramp.
tran 100n 260u 0 50n
wrdata power_up.dat v(sup) v(VOUT) v(READY) v(CLK) v(xdut.pass_en) v(xdut.rst_n)

* settled output and held code
meas tran vout_end avg v(VOUT) from=240u to=260u
let vout_mv = 1e3*vout_end
echo "vout_mv = $&vout_mv"
let half = 0.5*vecmax(v(sup))
meas tran b0 find v(xdut.t0) at=255u
meas tran b1 find v(xdut.t1) at=255u
meas tran b2 find v(xdut.t2) at=255u
meas tran b3 find v(xdut.t3) at=255u
meas tran b4 find v(xdut.t4) at=255u
let code = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half) + 16*(b4 gt half)
echo "code = $&code"
.endc
.end
