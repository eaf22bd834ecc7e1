meridian-trim load step, 0.1 to 5 mA with 2 us edges

.include $ROOT/ip/meridian_trim.spice
.include $ROOT/ip/ea_core.spice
.include $ROOT/ip/controller.spice
.param cload=100p

vsup sup 0 pwl(0 0 10u {vdd})
rsup sup VIN 0.5
vref refs 0 0.12
rref refs VREF 10k
vclk clks 0 pulse(0 {vdd} 5u 20n 20n 4.98u 10u)
rclk clks CLK 1k
ren VIN EN 10k

* 0.1 mA after calibration, up to 5 mA at 230 us and back at 270 us
iload VOUT 0 pwl(0 0 200u 0 202u 0.1m 230u 0.1m 232u 5m 270u 5m 272u 0.1m)
cl VOUT 0 {cload+1f}
xdut VIN 0 VOUT VREF CLK EN READY meridian_trim
xwready READY 0 cparasitic c=20f

.control
* At 0.9 V the operating point comes from a 200 us transient from the supplies, as Newton, gmin
* and source stepping fail on the extracted core at ss_cold (Design failures, "Operating points
* at ss_cold on the extracted core", form 5).
if vdd_c < 0.95
  optran 0 0 0 10u 200u 0
end
set wr_singlescale
set wr_vecnames
save v(VOUT)
tran 20n 310u 0 50n
wrdata load_step.dat v(VOUT)
meas tran v_light avg v(VOUT) from=220u to=230u
meas tran v_heavy avg v(VOUT) from=260u to=270u
meas tran v_min min v(VOUT) from=230u to=270u
meas tran v_max max v(VOUT) from=270u to=310u
let undershoot_mv = 1e3*(v_light - v_min)
echo "undershoot_mv = $&undershoot_mv"
let overshoot_mv = 1e3*(v_max - v_heavy)
echo "overshoot_mv = $&overshoot_mv"
.endc
.csparam vdd_c = {vdd}
.end
