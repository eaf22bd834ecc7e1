* Feedback divider

.subckt divider VOUT fb VSS
* upper arm, four units
xr1 VOUT n1 VSS rhigh w=4u l=180u
xr2 n1 n2 VSS rhigh w=4u l=180u
xr3 n2 n3 VSS rhigh w=4u l=180u
xr4 n3 fb VSS rhigh w=4u l=180u
* lower arm
xr5 fb VSS VSS rhigh w=4u l=180u
* 720 um2 a unit keeps the ratio sigma near 0.2 %; 60 kohm a unit, 2 uA at 0.6 V

* dummies at both ends
xd1 VSS VSS VSS rhigh w=4u l=180u
xd2 VSS VSS VSS rhigh w=4u l=180u

* wire loads
xw1 fb VSS cparasitic c=10f
.ends divider
