meridian-trim class-B paths at rest and the push path's peak

.include $ROOT/ip/ea_core.spice

* supply, reference and load
vsup VIN 0 {vdd}
vref refs 0 0.12
rref refs VREF 10k
iload VOUT 0 dc 0
cl VOUT 0 100p

* regulator in regulation, code 10000, transient path enabled
xbias VIN 0 vbp vbpc vbn vbnc bias_ok bias
xea VIN 0 vbp vbpc vbn vbnc VREF fb VOUT 0 0 0 0 0 VIN s1 cm ea_core
xtr VIN 0 VOUT cm vbp vbn VIN transient
xcmp VIN 0 s1 0 0 cmp comparator
xdrv VIN 0 s1 gate vbp vbn VIN driver
xpass VIN VOUT gate VIN pass_device
xdiv VOUT fb 0 divider

* a second driver with its input at VIN and its output held at the 5 mA gate level
xpeak VIN 0 VIN gpeak vbp vbn VIN driver
vgpeak gpeak 0 dc 0

.option rshunt=1e12

.control
* rest currents over the load range
set push_rest = 0
set net_leak = 0
foreach load 0 10u 100u 1m 5m
  alter iload dc = $load
  op
  let push = @n.xdrv.xpush.nsg13_lv_nmos[ids]
  let diode = @n.xdrv.xd.nsg13_lv_pmos[ids]
  let into_cm = @n.xtr.xod.nsg13_lv_pmos[ids] - @n.xtr.xou.nsg13_lv_nmos[ids]
  echo "at $load A: push path $&push A, gate diode $&diode A, transient path into cm $&into_cm A"
  let push_na = 1e9*abs(push)
  if push_na > $push_rest
    set push_rest = $&push_na
  end
  let leak_na = 1e9*abs(into_cm)
  if leak_na > $net_leak
    set net_leak = $&leak_na
  end
  if $load = 5m
    let g5 = v(gate)
    set gate5 = $&g5
  end
end
echo "push_rest_na = $push_rest"
echo "cm_leak_na = $net_leak"

* push current with s1 at VIN and the gate at its 5 mA level
alter vgpeak dc = $gate5
op
let push_peak_ua = 1e6*@n.xpeak.xpush.nsg13_lv_nmos[ids]
echo "push_peak_ua = $&push_peak_ua"
.endc
.end
