* Feedback divider

.subckt divider VOUT fb VSS
* upper arm, four units
xr1 VOUT n1 VSS rhigh w=6u l=270u
xr2 n1 n2 VSS rhigh w=6u l=270u
xr3 n2 n3 VSS rhigh w=6u l=270u
xr4 n3 fb VSS rhigh w=6u l=270u
* lower arm
xr5 fb VSS VSS rhigh w=6u l=270u
* 1620 um2 a unit puts the output-referred 3 sigma near 2 mV, which leaves room for layout
* gradients under the 3 mV budget. 45 squares, about 60 kohm a unit, 2 uA at 0.6 V.

* dummies at both ends
xd1 VSS VSS VSS rhigh w=6u l=270u
xd2 VSS VSS VSS rhigh w=6u l=270u

* wire loads
xw1 fb VSS cparasitic c=10f
.ends divider
