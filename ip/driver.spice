* Pass-gate driver

.subckt driver VIN VSS s1 gate vbp vbn drv_en
* transconductor
xp a s1 VIN VIN sg13_lv_pmos w=20u l=0.3u ng=4 as=2.2p ad=1.8p ps=26u pd=24u
* near weak inversion up to 100 uA, so that s1 spans about 0.4 V over 0 to 5 mA and stays in the
* amplifier's range at tt. At 30 and 40 um s1 stayed higher at 5 mA and ss_cold, but with the shunt
* below scaled to match, the inner margin at ff_hot, 0 pF and 10 uA fell to 36 to 42 degrees, and
* the output peaked at 716 to 767 mV when drv_en rose, before the enable ramp below was added
* (loop and power_up at ff_hot and scratch copies of their runs, extracted).

* folding mirror
xna a a ns VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xnb gate a ns VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* 1:1, with its pole above 10 MHz at the 40 nA of no load
xbl a vbn ns VSS sg13_lv_nmos w=0.15u l=18u ng=1 as=0.05p ad=0.05p ps=0.96u pd=0.96u
* Takes about 4 nA ahead of the mirror to soak up the transconductor's leakage. More costs
* inner-loop margin at no load, 0 pF and ff_hot, which holds 45 degrees with 4 nA.
xms a a nsh VSS sg13_lv_nmos w=16u l=0.5u ng=4 as=2.7p ad=2.4p ps=26u pd=24u
xmc nsh vbn ns VSS sg13_lv_nmos w=5u l=2u ng=5 as=0.9p ad=0.75p ps=9u pd=7.5u
* Shunt of the mirror input, four times xna, capped at 1 uA by five bias-unit fingers. At light
* load it takes four fifths of the transconductor's current as a diode, so xp runs five times the
* mirror current and s1 sits about 50 mV further below VIN, back inside the amplifier's output
* range at ff_hot with no load (error at 1.2 V 10.5 mV without the shunt, 4.0 mV with it, scratch
* copies of the error_budget deck at ff_hot, schematic). Being a diode, it also divides the small
* signal by five, which cancels xp's five times larger gm, so the Miller loop keeps its gain at
* light load. From about 10 uA of load up it is capped, and at 5 mA it carries 1 uA of xp's
* 100 uA. Long, like xna: at 0.25 um a shunt of twice the W/L moved s1 13 mV less.
xs ns eng VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=1.7p ad=1.5p ps=14u pd=13u
* enable, a few mV across it at 100 uA

* enable ramp
xinv drv_n drv_en VIN VSS sg13g2_inv_1
xpes ens vbp VIN VIN sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpsw eng drv_n ens VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
xnsw eng drv_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
xces eng VSS cap_cmim w=10u l=10u
* One bias unit charges the enable's gate and this 0.15 pF, so the enable turns on over about a
* microsecond, and off at once. While the driver is off nothing sinks the transconductor's current,
* so node a sits at VIN through the search; switched on at once, the enable let the mirror output
* pull the pass gate with the whole supply on its gate until node a discharged, and at ff_hot, 0 pF
* and no load the output jumped to 659 mV (power_up at ff_hot, extracted). With the ramp the
* enable limits the mirror's current until node a has come down: 518 mV during the enable and a
* peak of 604.6 mV, the settled output (scratch copy of that run).

* push path
xpush VIN s1 gate VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=1.7p ad=1.5p ps=14u pd=13u
* Class B. At rest s1 sits at most about 120 mV above the gate, and with the gate as its source
* this follower is cut off by body effect (under 4 nA at every corner and load). When s1
* jumps toward VIN from the 5 mA state it lifts the gate with 100 to 250 uA.

* gate diode and keeper
xd gate gate VIN VIN sg13_lv_pmos w=9.6u l=0.15u ng=2 as=2.0p ad=1.8p ps=16u pd=15u
* 1/50 of the pass device, so the pass current is 50 times the driver current and the gate pole
* follows the output pole. 1/25 gains inner-loop margin but starves the mirror at 0.9 V and 5 mA.
xpu gate vbp VIN VIN sg13_lv_pmos w=0.15u l=9u ng=1 as=0.05p ad=0.05p ps=0.96u pd=0.96u
* a few nA that keep the gate up against the mirror's drain leakage

* cancel the leakage at the gate
xnr lk VSS VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* an off copy of xnb, which leaks about 70 nA at ff_hot
xpr lp VIN VIN VIN sg13_lv_pmos w=20u l=0.3u ng=4 as=2.2p ad=1.8p ps=26u pd=24u
xnl1 lp lp VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnl2 lk lp VSS VSS sg13_lv_nmos w=8u l=1u ng=8 as=1.4p ad=1.4p ps=11u pd=11u
* an off copy of xp, whose 8 nA at ff_hot is taken eight times
xplk lk lk VIN VIN sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpk gate lk VIN VIN sg13_lv_pmos w=2u l=1u ng=2 as=0.5p ad=0.5p ps=3.4u pd=3.4u
* The leakage copies are mirrored into the gate, so the diode and the 50 times larger pass
* device do not carry them. Without them VOUT rose to 1.09 V at ff_hot with no load. The copy
* of xp is scaled up because the amplifier's gain falls away within about 0.1 V of VIN, and at
* ff_hot xp still conducts there. The copies carry only pA at tt, where they leave the inner loop
* as it was.

* wire loads
xw1 a VSS cparasitic c=3f
xw2 ns VSS cparasitic c=2f
xw3 gate VSS cparasitic c=5f
.ends driver
