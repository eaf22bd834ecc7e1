meridian-trim line regulation at 1 mA

.include $ROOT/ip/meridian_trim.spice
.include $ROOT/ip/ea_core.spice
.include $ROOT/ip/controller.spice
.param cload=100p

* supply: ramp, calibrate at vdd, then 0.9 V and 1.2 V plateaus
* Each plateau lasts about ten time constants of the loop at ss_cold before it is measured.
vsup sup 0 pwl(0 0 10u {vdd} 240u {vdd} 242u 0.9 320u 0.9 322u 1.2 420u 1.2)
rsup sup VIN 0.5
vref refs 0 0.12
rref refs VREF 10k
vclk clks 0 pulse(0 {vdd} 5u 20n 20n 4.98u 10u)
rclk clks CLK 1k
ren VIN EN 10k

* 1 mA once calibration is done
iload VOUT 0 pwl(0 0 200u 0 202u 1m)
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
save v(VOUT)
tran 100n 420u 0 100n
meas tran v_low avg v(VOUT) from=300u to=320u
meas tran v_high avg v(VOUT) from=400u to=420u
let line_mv_per_v = abs(1e3*(v_high - v_low)/0.3)
echo "line_mv_per_v = $&line_mv_per_v"
.endc
.csparam vdd_c = {vdd}
.end
