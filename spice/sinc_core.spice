* sinc_core: one path's sinc^2 charge-division array, M = 4, three interleaved banks
* cell k holds k+1 units in group A and 3-k in group B; units are 100 fF cap_cmim

* half unit: 50 fF and its own switches, half a unit's size each
* every unit is two halves on opposite sides of the array centre, and each half keeps its own node
* so that no wire joins halves across the array and every coefficient is a count of like nodes;
* the first half of a group keeps the group's name (ap, bp, an, bn), the others are numbered
.subckt sinc_half top vss vcm in out sel rd rst
xc top vss cap_cmim w=5.72u l=5.72u
* integrate, 8u a unit so every group settles with one time constant
xs in sel top vss sg13_lv_nmos w=4u l=0.13u ng=1
* read, 4u a unit
xr top rd out vss sg13_lv_nmos w=2u l=0.13u ng=1
* reset to vcm, 2u a unit
xz top rst vcm vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends sinc_half

.subckt sinc_cell0 vss vcm ip in outp outn sel rda rdb rst
* group A: 1 unit (coefficient 1), group B: 3 units
xa0p ap vss vcm ip outp sel rda rst sinc_half
xa1p ap1 vss vcm ip outp sel rda rst sinc_half
xb0p bp vss vcm ip outp sel rdb rst sinc_half
xb1p bp1 vss vcm ip outp sel rdb rst sinc_half
xb2p bp2 vss vcm ip outp sel rdb rst sinc_half
xb3p bp3 vss vcm ip outp sel rdb rst sinc_half
xb4p bp4 vss vcm ip outp sel rdb rst sinc_half
xb5p bp5 vss vcm ip outp sel rdb rst sinc_half
xa0n an vss vcm in outn sel rda rst sinc_half
xa1n an1 vss vcm in outn sel rda rst sinc_half
xb0n bn vss vcm in outn sel rdb rst sinc_half
xb1n bn1 vss vcm in outn sel rdb rst sinc_half
xb2n bn2 vss vcm in outn sel rdb rst sinc_half
xb3n bn3 vss vcm in outn sel rdb rst sinc_half
xb4n bn4 vss vcm in outn sel rdb rst sinc_half
xb5n bn5 vss vcm in outn sel rdb rst sinc_half
.ends sinc_cell0

.subckt sinc_cell1 vss vcm ip in outp outn sel rda rdb rst
* group A: 2 units (coefficient 2), group B: 2 units
xa0p ap vss vcm ip outp sel rda rst sinc_half
xa1p ap1 vss vcm ip outp sel rda rst sinc_half
xa2p ap2 vss vcm ip outp sel rda rst sinc_half
xa3p ap3 vss vcm ip outp sel rda rst sinc_half
xb0p bp vss vcm ip outp sel rdb rst sinc_half
xb1p bp1 vss vcm ip outp sel rdb rst sinc_half
xb2p bp2 vss vcm ip outp sel rdb rst sinc_half
xb3p bp3 vss vcm ip outp sel rdb rst sinc_half
xa0n an vss vcm in outn sel rda rst sinc_half
xa1n an1 vss vcm in outn sel rda rst sinc_half
xa2n an2 vss vcm in outn sel rda rst sinc_half
xa3n an3 vss vcm in outn sel rda rst sinc_half
xb0n bn vss vcm in outn sel rdb rst sinc_half
xb1n bn1 vss vcm in outn sel rdb rst sinc_half
xb2n bn2 vss vcm in outn sel rdb rst sinc_half
xb3n bn3 vss vcm in outn sel rdb rst sinc_half
.ends sinc_cell1

.subckt sinc_cell2 vss vcm ip in outp outn sel rda rdb rst
* group A: 3 units (coefficient 3), group B: 1 unit
xa0p ap vss vcm ip outp sel rda rst sinc_half
xa1p ap1 vss vcm ip outp sel rda rst sinc_half
xa2p ap2 vss vcm ip outp sel rda rst sinc_half
xa3p ap3 vss vcm ip outp sel rda rst sinc_half
xa4p ap4 vss vcm ip outp sel rda rst sinc_half
xa5p ap5 vss vcm ip outp sel rda rst sinc_half
xb0p bp vss vcm ip outp sel rdb rst sinc_half
xb1p bp1 vss vcm ip outp sel rdb rst sinc_half
xa0n an vss vcm in outn sel rda rst sinc_half
xa1n an1 vss vcm in outn sel rda rst sinc_half
xa2n an2 vss vcm in outn sel rda rst sinc_half
xa3n an3 vss vcm in outn sel rda rst sinc_half
xa4n an4 vss vcm in outn sel rda rst sinc_half
xa5n an5 vss vcm in outn sel rda rst sinc_half
xb0n bn vss vcm in outn sel rdb rst sinc_half
xb1n bn1 vss vcm in outn sel rdb rst sinc_half
.ends sinc_cell2

.subckt sinc_cell3 vss vcm ip in outp outn sel rda rdb rst
* group A: 4 units (coefficient 4), group B: 0 units
xa0p ap vss vcm ip outp sel rda rst sinc_half
xa1p ap1 vss vcm ip outp sel rda rst sinc_half
xa2p ap2 vss vcm ip outp sel rda rst sinc_half
xa3p ap3 vss vcm ip outp sel rda rst sinc_half
xa4p ap4 vss vcm ip outp sel rda rst sinc_half
xa5p ap5 vss vcm ip outp sel rda rst sinc_half
xa6p ap6 vss vcm ip outp sel rda rst sinc_half
xa7p ap7 vss vcm ip outp sel rda rst sinc_half
xa0n an vss vcm in outn sel rda rst sinc_half
xa1n an1 vss vcm in outn sel rda rst sinc_half
xa2n an2 vss vcm in outn sel rda rst sinc_half
xa3n an3 vss vcm in outn sel rda rst sinc_half
xa4n an4 vss vcm in outn sel rda rst sinc_half
xa5n an5 vss vcm in outn sel rda rst sinc_half
xa6n an6 vss vcm in outn sel rda rst sinc_half
xa7n an7 vss vcm in outn sel rda rst sinc_half
.ends sinc_cell3
.subckt sinc_bank vss vcm n0p n0n n1p n1n outp outn s0 s1 s2 s3 rda rdb rst
xc0 vss vcm n0p n0n outp outn s0 rda rdb rst sinc_cell0
xc1 vss vcm n1p n1n outp outn s1 rda rdb rst sinc_cell1
xc2 vss vcm n0p n0n outp outn s2 rda rdb rst sinc_cell2
xc3 vss vcm n1p n1n outp outn s3 rda rdb rst sinc_cell3
.ends sinc_bank

.subckt sinc_core vss vcm n0p n0n n1p n1n outp outn
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20
xbank0 vss vcm n0p n0n n1p n1n outp outn ph0 ph1 ph2 ph3 ph12 ph15 ph18 sinc_bank
xbank1 vss vcm n0p n0n n1p n1n outp outn ph4 ph5 ph6 ph7 ph13 ph16 ph19 sinc_bank
xbank2 vss vcm n0p n0n n1p n1n outp outn ph8 ph9 ph10 ph11 ph14 ph17 ph20 sinc_bank

* output hold, half the 1.6 pF read capacitance
xchp outp vss cap_cmim w=23.04u l=23.04u
xchn outn vss cap_cmim w=23.04u l=23.04u
.ends sinc_core
