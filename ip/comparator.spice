* Auto-zeroed comparator

.subckt comparator VIN VSS s1 az cmp_en cmp
* decode enable and auto-zero
xinv_en en_n cmp_en VIN VSS sg13g2_inv_1
xnand_az zero_n az cmp_en VIN VSS sg13g2_nand2_1
xinv_az zero zero_n VIN VSS sg13g2_inv_1

* amplify s1
xm1h head1 en_n VIN VIN sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm1p stage1 s1 head1 VIN sg13_lv_pmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm1n stage1 s1 foot1 VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* small input devices keep the load on s1 near 12 fF (30 fF at the trip point)
xm1f foot1 cmp_en tail1 VSS sg13_lv_nmos w=0.15u l=12u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm1g tail1 cmp_en VSS VSS sg13_lv_nmos w=0.15u l=12u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* The long header and foot set 0.25 uA at tt and hold the trip point within 25 mV of VIN/2
* at tt, ss_cold and ff_hot. They also cut the inverter off while cmp_en is low.
xm1u stage1 cmp_en VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* holds stage1 high while disabled

* close the first inverter on itself while az is high
xmzn stage1 zero s1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Minimum length on purpose: an lv NMOS leaks more when off as it gets longer (0.3 nA at
* l=0.13u against 4 nA at l=0.5u, ff_hot), and that leakage would pull s1 toward the trip point.
xmzp stage1 zero_n s1 VIN sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* long, which cuts this PMOS's off leakage to 80 pA at ff_hot

* restore logic levels
xm2h head2 VSS VIN VIN sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm2p stage2 stage1 head2 VIN sg13_lv_pmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm2n stage2 stage1 foot2 VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm2f foot2 VIN tail2 VSS sg13_lv_nmos w=0.15u l=12u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm2g tail2 VIN VSS VSS sg13_lv_nmos w=0.15u l=12u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* a copy of the first inverter, so its trip point tracks the first one's output while zeroing

* force cmp low while disabled or zeroing
xnor_out cmp stage2 en_n zero VIN VSS sg13g2_nor3_1
* stage2 sits near mid-rail while az is high, and the open PMOS stack of the NOR blocks the crowbar current

* wire loads
xw1 s1 VSS cparasitic c=2f
xw2 stage1 VSS cparasitic c=1f
xw3 stage2 VSS cparasitic c=1f
xw4 zero VSS cparasitic c=1f
xw5 zero_n VSS cparasitic c=1f
xw6 cmp VSS cparasitic c=2f
.ends comparator
