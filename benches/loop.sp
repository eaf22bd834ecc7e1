meridian-trim loop gain and kick

.include $ROOT/ip/ea_core.spice
.param iload=0 cload=100p

* supply, reference and load
vsup VIN 0 {vdd}
vref refs 0 0.12
rref refs VREF 10k
rload VOUT 0 {0.6/max(iload, 1e-12)}
* A resistor for the load, because with an ideal sink the operating point can settle with
* VOUT below ground and the pass device sourcing the whole current (extracted core, ss_cold).
cl VOUT 0 {cload+1f}

* transient path enable, high at DC
venable enable 0 dc 1
renable enable enable_rc 1meg
cenable enable_rc 0 100p
benable en 0 v = {vdd}*0.5*(1+tanh((v(enable_rc)-0.5)/0.03))
* A transient operating point starts with the enable low and raises it near 70 us, once the
* loop has settled, as READY does after the soft start. With the path enabled from its start
* the transient operating point fails on NaNs at ss_cold and tt (scratch copies of this deck).

* regulator in regulation, code 10000
xbias VIN 0 vbp vbpc vbn vbnc bias_ok bias
xea VIN 0 vbp vbpc vbn vbnc VREF fbx VOUT 0 0 0 0 0 VIN s1 cm ea_core
xtr VIN 0 VOUT cm vbp vbn en transient
xcmp VIN 0 s1 0 0 cmp comparator
xdrv VIN 0 s1d gate vbp vbn VIN driver
xpass VIN VOUT gate VIN pass_device
xdiv VOUT fb 0 divider

* breaks at the feedback node and at the driver input, each with a voltage
* and a current injection (Middlebrook), so that loading at either side is exact
* The driver input lies inside both the outer loop and the Miller loop, so
* its break sees every loop that the compensation closes.
vfb fbx fb dc 0 ac 0
ifb 0 fbx dc 0 ac 0
vs1 s1d s1 dc 0 ac 0
is1 0 s1d dc 0 ac 0


.control
* At 0.9 V the operating point comes from a 200 us transient from the supplies, as Newton, gmin
* and source stepping fail on the extracted core at ss_cold (Design failures, "Operating points
* at ss_cold on the extracted core", form 5). Steps of at most 1 us, because with 4 us the
* transient stops on a step too small when the transient path is enabled inside it.
if vdd_c < 0.95
  optran 0 0 0 1u 200u 0
end
option keepopinfo
set wr_singlescale
set wr_vecnames
save v(VOUT) v(fb) v(fbx) v(s1) v(s1d) i(vs1) i(vfb) v(xea.in_fb) v(xea.in_ref) v(xtr.gu) v(xtr.bu) v(xtr.gd) v(xtr.bd)
echo "state vout_mv difference_mv s1_mv fall_gate_mv rise_gate_mv" > loop_state.txt

* operating point with the transient path disabled
alter venable dc = 0
op
let vout_mv = 1e3*v(vout)
let difference_mv = 1e3*(v(xea.in_fb) - v(xea.in_ref))
let s1_mv = 1e3*v(s1)
let fall_mv = 1e3*(v(xtr.gu) - v(xtr.bu))
let rise_mv = 1e3*(v(xtr.gd) - v(xtr.bd))
echo "disabled $&vout_mv $&difference_mv $&s1_mv $&fall_mv $&rise_mv" >> loop_state.txt
echo "path disabled: VOUT $&vout_mv mV, input difference $&difference_mv mV, s1 $&s1_mv mV"

* The AC runs find their own operating points with the enable high. At 0.9 V each transient
* operating point starts from the state above, or from the last AC solution, with the enable low.
alter venable dc = 1

* outer loop at the feedback node
alter vfb acmag=1
ac dec 20 0.01 1G
wrdata loop_fb_v.dat v(fb) v(fbx)
alter vfb acmag=0
setplot previous
let vout_mv = 1e3*v(vout)
let difference_mv = 1e3*(v(xea.in_fb) - v(xea.in_ref))
let s1_mv = 1e3*v(s1)
let fall_mv = 1e3*(v(xtr.gu) - v(xtr.bu))
let rise_mv = 1e3*(v(xtr.gd) - v(xtr.bd))
echo "outer_voltage $&vout_mv $&difference_mv $&s1_mv $&fall_mv $&rise_mv" >> loop_state.txt
alter ifb acmag=1
ac dec 20 0.01 1G
wrdata loop_fb_i.dat i(vfb)
alter ifb acmag=0
setplot previous
let vout_mv = 1e3*v(vout)
let difference_mv = 1e3*(v(xea.in_fb) - v(xea.in_ref))
let s1_mv = 1e3*v(s1)
let fall_mv = 1e3*(v(xtr.gu) - v(xtr.bu))
let rise_mv = 1e3*(v(xtr.gd) - v(xtr.bd))
echo "outer_current $&vout_mv $&difference_mv $&s1_mv $&fall_mv $&rise_mv" >> loop_state.txt

* inner loops at the driver input
alter vs1 acmag=1
ac dec 20 0.01 1G
wrdata loop_s1_v.dat v(s1) v(s1d)
alter vs1 acmag=0
setplot previous
let vout_mv = 1e3*v(vout)
let difference_mv = 1e3*(v(xea.in_fb) - v(xea.in_ref))
let s1_mv = 1e3*v(s1)
let fall_mv = 1e3*(v(xtr.gu) - v(xtr.bu))
let rise_mv = 1e3*(v(xtr.gd) - v(xtr.bd))
echo "inner_voltage $&vout_mv $&difference_mv $&s1_mv $&fall_mv $&rise_mv" >> loop_state.txt
alter is1 acmag=1
ac dec 20 0.01 1G
wrdata loop_s1_i.dat i(vs1)
alter is1 acmag=0
setplot previous
let vout_mv = 1e3*v(vout)
let difference_mv = 1e3*(v(xea.in_fb) - v(xea.in_ref))
let s1_mv = 1e3*v(s1)
let fall_mv = 1e3*(v(xtr.gu) - v(xtr.bu))
let rise_mv = 1e3*(v(xtr.gd) - v(xtr.bd))
echo "inner_current $&vout_mv $&difference_mv $&s1_mv $&fall_mv $&rise_mv" >> loop_state.txt

.endc
.csparam vdd_c = {vdd}
.end
