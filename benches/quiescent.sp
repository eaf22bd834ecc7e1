meridian-trim quiescent current, no load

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
cl VOUT 0 {cload+1f}
xdut VIN 0 VOUT VREF CLK EN READY meridian_trim
xwready READY 0 cparasitic c=20f

.control
save v(VOUT) i(vsup)
tran 100n 300u 0 100n
* The clock keeps running, so the supply current is averaged over whole periods.
meas tran i_avg avg i(vsup) from=250u to=300u
let iq_ua = -1e6*i_avg
echo "iq_ua = $&iq_ua"
.endc
.end
