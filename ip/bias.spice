* Bias generator

.subckt bias VIN VSS vbp vbpc vbn vbnc bias_ok
* mirror the core current
xp1 vbp vbp VIN VIN sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2 vbnc vbp VIN VIN sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* the PMOS bias unit itself, so every consumer mirrors at the same density

* set the current
xn1 vbn vbn VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2 vbpc vbn ns VSS sg13_lv_nmos w=8u l=2u ng=8 as=1.36p ad=1.2p ps=13.4u pd=12u
* eight units against one, about 70 mV of gate-source difference in weak inversion
xr1 ns VSS VSS rhigh w=1u l=228u
* 0.2 uA at tt. The current is PTAT over the resistor, about 0.1 uA at ss_cold and 0.24 uA at ff_hot.
* 5% shorter than the previous revision's 240 um, which cuts the trim step by 5% at every corner (it goes
* as this resistor over the DAC's), so the step stays under 0.7 mV at ss with the passives at bcs.

* tap the cascode gates
xrc vbp vbpc VSS rhigh w=0.5u l=323u
* about 1 Mohm, so vbpc sits 0.2 V below vbp with a drop that follows the PTAT voltage of the core
xrn vbnc vbn VSS rhigh w=0.5u l=314u
* about 1 Mohm, vbnc sits about 0.21 V above vbn and the folding nodes near 0.23 V at tt
* A larger drop leaves the amplifier input pair less than 0.15 V at ff_hot, where the tap voltage is highest.
* Both taps carry the core current, so the cascode gates cost no branch of their own. Both are
* 5% shorter with the core resistor, which keeps their drops.

* compare the loop current with leakage
xpok q vbp VIN VIN sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* half a unit, which only has to beat the leaker and carries no more than the leakage once q is high
xnlk q VSS VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
* off-state leakage only, 60 pA at tt and 3 nA at ff_hot, which holds q low while the loop is off
xcq q VSS cap_cmim w=4u l=4u
* 24 fF keeps q low while the supply ramp couples into it through the PMOS junction and gate
xi1 qb q VIN VSS sg13g2_inv_1
xi2 bias_ok qb VIN VSS sg13g2_inv_1

* start the loop
xnst vbp qb VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
* pulls vbp down while qb is high. Acting on the PMOS side lets the comparator see the loop current rise and release it.
* Without it the loop stays at zero current at ss_cold.

* hold vbp during start-up
xcvbp VIN vbp VIN VIN sg13_lv_pmos w=18u l=18u ng=2 as=3.1p ad=3.1p ps=20u pd=20u
* About 2.5 pF of gate. Without this load on vbp the start-up circuit lets go at a low current
* at ss_cold, and the bias then creeps for about 14 us, which delays the reset by a clock period.

* load the wires
xw1 vbp VSS cparasitic c=5f
xw2 vbn VSS cparasitic c=5f
xw3 vbnc VSS cparasitic c=3f
xw4 vbpc VSS cparasitic c=3f
xw5 ns VSS cparasitic c=2f
xw6 q VSS cparasitic c=2f
.ends bias
