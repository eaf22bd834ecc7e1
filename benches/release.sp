meridian-trim load release to no load at 0 pF, after calibration at 0.9 V and a rise to 1.2 V

.include $ROOT/ip/meridian_trim.spice
.include $ROOT/ip/ea_core.spice
.include $ROOT/ip/controller.spice
.param cload=0
.param vhigh=1.2

* Calibrates at {vdd} after a 10 us ramp (READY near 175 us at ss_cold), then the supply rises
* to 1.2 V from 190 to 210 us.
vsup sup 0 pwl(0 0 10u {vdd} 190u {vdd} 210u {vhigh})
rsup sup VIN 0.5
vref refs 0 0.12
rref refs VREF 10k
vclk clks 0 pulse(0 {vdd} 5u 10n 10n 4.99u 10u)
rclk clks CLK 1k
ren VIN EN 1k

* 5 mA from 220 to 240 us, released to no load in 2 us at 300 us
iload VOUT 0 pwl(0 0 220u 0 240u 5m 300u 5m 302u 0)
cl VOUT 0 {cload+1f}
* The regulator is the deck's first device with mismatch, so a sample draws its devices in
* the top level's own instance order.
xdut VIN 0 VOUT VREF CLK EN READY meridian_trim
xwready READY 0 cparasitic c=20f

.control
set wr_singlescale
set wr_vecnames
save v(VOUT)
tran 20n 602u 0 50n
wrdata release.dat v(VOUT)
meas tran v_heavy avg v(VOUT) from=280u to=300u
let heavy_mv = 1e3*v_heavy
echo "heavy_mv = $&heavy_mv"
meas tran v_peak max v(VOUT) from=300u to=402u
let release_peak_mv = 1e3*v_peak
echo "release_peak_mv = $&release_peak_mv"
* the window of the row: 100 to 300 us after the release
meas tran v_lo min v(VOUT) from=402u to=602u
meas tran v_hi max v(VOUT) from=402u to=602u
let vout_mv = 1e3*v_lo
echo "vout_mv = $&vout_mv"
let vout_mv = 1e3*v_hi
echo "vout_mv = $&vout_mv"
.endc
.end
