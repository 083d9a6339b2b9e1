* sinc_core: one path's sinc^2 charge-division array, M = 4, three interleaved banks
* cell k holds k+1 units in group A and 3-k in group B; units are 100 fF cap_cmim

* every unit is drawn as two 50 fF halves on opposite sides of the array centre, each its own
* instance on the group's node; each group has one switch of each kind at the group's total width,
* one finger, so the extraction holds one device per switch (ng=1 keeps the schematic alike)

.subckt sinc_cell0 vss vcm ip in outp outn sel rda rdb rst
* group A: 1 unit (coefficient 1), group B: 3 units
xca0p ap vss cap_cmim w=5.72u l=5.72u
xca1p ap vss cap_cmim w=5.72u l=5.72u
xcb0p bp vss cap_cmim w=5.72u l=5.72u
xcb1p bp vss cap_cmim w=5.72u l=5.72u
xcb2p bp vss cap_cmim w=5.72u l=5.72u
xcb3p bp vss cap_cmim w=5.72u l=5.72u
xcb4p bp vss cap_cmim w=5.72u l=5.72u
xcb5p bp vss cap_cmim w=5.72u l=5.72u
xca0n an vss cap_cmim w=5.72u l=5.72u
xca1n an vss cap_cmim w=5.72u l=5.72u
xcb0n bn vss cap_cmim w=5.72u l=5.72u
xcb1n bn vss cap_cmim w=5.72u l=5.72u
xcb2n bn vss cap_cmim w=5.72u l=5.72u
xcb3n bn vss cap_cmim w=5.72u l=5.72u
xcb4n bn vss cap_cmim w=5.72u l=5.72u
xcb5n bn vss cap_cmim w=5.72u l=5.72u

* integrate, 8u a unit so every group settles with one time constant
xsap ip sel ap vss sg13_lv_nmos w=8u l=0.13u ng=1
xsbp ip sel bp vss sg13_lv_nmos w=24u l=0.13u ng=1
xsan in sel an vss sg13_lv_nmos w=8u l=0.13u ng=1
xsbn in sel bn vss sg13_lv_nmos w=24u l=0.13u ng=1

* read, 4u a unit
xrap ap rda outp vss sg13_lv_nmos w=4u l=0.13u ng=1
xrbp bp rdb outp vss sg13_lv_nmos w=12u l=0.13u ng=1
xran an rda outn vss sg13_lv_nmos w=4u l=0.13u ng=1
xrbn bn rdb outn vss sg13_lv_nmos w=12u l=0.13u ng=1

* reset to vcm, 2u a unit
xzap ap rst vcm vss sg13_lv_nmos w=2u l=0.13u ng=1
xzbp bp rst vcm vss sg13_lv_nmos w=6u l=0.13u ng=1
xzan an rst vcm vss sg13_lv_nmos w=2u l=0.13u ng=1
xzbn bn rst vcm vss sg13_lv_nmos w=6u l=0.13u ng=1
.ends sinc_cell0

.subckt sinc_cell1 vss vcm ip in outp outn sel rda rdb rst
* group A: 2 units (coefficient 2), group B: 2 units
xca0p ap vss cap_cmim w=5.72u l=5.72u
xca1p ap vss cap_cmim w=5.72u l=5.72u
xca2p ap vss cap_cmim w=5.72u l=5.72u
xca3p ap vss cap_cmim w=5.72u l=5.72u
xcb0p bp vss cap_cmim w=5.72u l=5.72u
xcb1p bp vss cap_cmim w=5.72u l=5.72u
xcb2p bp vss cap_cmim w=5.72u l=5.72u
xcb3p bp vss cap_cmim w=5.72u l=5.72u
xca0n an vss cap_cmim w=5.72u l=5.72u
xca1n an vss cap_cmim w=5.72u l=5.72u
xca2n an vss cap_cmim w=5.72u l=5.72u
xca3n an vss cap_cmim w=5.72u l=5.72u
xcb0n bn vss cap_cmim w=5.72u l=5.72u
xcb1n bn vss cap_cmim w=5.72u l=5.72u
xcb2n bn vss cap_cmim w=5.72u l=5.72u
xcb3n bn vss cap_cmim w=5.72u l=5.72u

* integrate, 8u a unit so every group settles with one time constant
xsap ip sel ap vss sg13_lv_nmos w=16u l=0.13u ng=1
xsbp ip sel bp vss sg13_lv_nmos w=16u l=0.13u ng=1
xsan in sel an vss sg13_lv_nmos w=16u l=0.13u ng=1
xsbn in sel bn vss sg13_lv_nmos w=16u l=0.13u ng=1

* read, 4u a unit
xrap ap rda outp vss sg13_lv_nmos w=8u l=0.13u ng=1
xrbp bp rdb outp vss sg13_lv_nmos w=8u l=0.13u ng=1
xran an rda outn vss sg13_lv_nmos w=8u l=0.13u ng=1
xrbn bn rdb outn vss sg13_lv_nmos w=8u l=0.13u ng=1

* reset to vcm, 2u a unit
xzap ap rst vcm vss sg13_lv_nmos w=4u l=0.13u ng=1
xzbp bp rst vcm vss sg13_lv_nmos w=4u l=0.13u ng=1
xzan an rst vcm vss sg13_lv_nmos w=4u l=0.13u ng=1
xzbn bn rst vcm vss sg13_lv_nmos w=4u l=0.13u ng=1
.ends sinc_cell1

.subckt sinc_cell2 vss vcm ip in outp outn sel rda rdb rst
* group A: 3 units (coefficient 3), group B: 1 unit
xca0p ap vss cap_cmim w=5.72u l=5.72u
xca1p ap vss cap_cmim w=5.72u l=5.72u
xca2p ap vss cap_cmim w=5.72u l=5.72u
xca3p ap vss cap_cmim w=5.72u l=5.72u
xca4p ap vss cap_cmim w=5.72u l=5.72u
xca5p ap vss cap_cmim w=5.72u l=5.72u
xcb0p bp vss cap_cmim w=5.72u l=5.72u
xcb1p bp vss cap_cmim w=5.72u l=5.72u
xca0n an vss cap_cmim w=5.72u l=5.72u
xca1n an vss cap_cmim w=5.72u l=5.72u
xca2n an vss cap_cmim w=5.72u l=5.72u
xca3n an vss cap_cmim w=5.72u l=5.72u
xca4n an vss cap_cmim w=5.72u l=5.72u
xca5n an vss cap_cmim w=5.72u l=5.72u
xcb0n bn vss cap_cmim w=5.72u l=5.72u
xcb1n bn vss cap_cmim w=5.72u l=5.72u

* integrate, 8u a unit so every group settles with one time constant
xsap ip sel ap vss sg13_lv_nmos w=24u l=0.13u ng=1
xsbp ip sel bp vss sg13_lv_nmos w=8u l=0.13u ng=1
xsan in sel an vss sg13_lv_nmos w=24u l=0.13u ng=1
xsbn in sel bn vss sg13_lv_nmos w=8u l=0.13u ng=1

* read, 4u a unit
xrap ap rda outp vss sg13_lv_nmos w=12u l=0.13u ng=1
xrbp bp rdb outp vss sg13_lv_nmos w=4u l=0.13u ng=1
xran an rda outn vss sg13_lv_nmos w=12u l=0.13u ng=1
xrbn bn rdb outn vss sg13_lv_nmos w=4u l=0.13u ng=1

* reset to vcm, 2u a unit
xzap ap rst vcm vss sg13_lv_nmos w=6u l=0.13u ng=1
xzbp bp rst vcm vss sg13_lv_nmos w=2u l=0.13u ng=1
xzan an rst vcm vss sg13_lv_nmos w=6u l=0.13u ng=1
xzbn bn rst vcm vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends sinc_cell2

.subckt sinc_cell3 vss vcm ip in outp outn sel rda rdb rst
* group A: 4 units (coefficient 4), group B: 0 units
xca0p ap vss cap_cmim w=5.72u l=5.72u
xca1p ap vss cap_cmim w=5.72u l=5.72u
xca2p ap vss cap_cmim w=5.72u l=5.72u
xca3p ap vss cap_cmim w=5.72u l=5.72u
xca4p ap vss cap_cmim w=5.72u l=5.72u
xca5p ap vss cap_cmim w=5.72u l=5.72u
xca6p ap vss cap_cmim w=5.72u l=5.72u
xca7p ap vss cap_cmim w=5.72u l=5.72u
xca0n an vss cap_cmim w=5.72u l=5.72u
xca1n an vss cap_cmim w=5.72u l=5.72u
xca2n an vss cap_cmim w=5.72u l=5.72u
xca3n an vss cap_cmim w=5.72u l=5.72u
xca4n an vss cap_cmim w=5.72u l=5.72u
xca5n an vss cap_cmim w=5.72u l=5.72u
xca6n an vss cap_cmim w=5.72u l=5.72u
xca7n an vss cap_cmim w=5.72u l=5.72u

* integrate, 8u a unit so every group settles with one time constant
xsap ip sel ap vss sg13_lv_nmos w=32u l=0.13u ng=1
xsan in sel an vss sg13_lv_nmos w=32u l=0.13u ng=1

* read, 4u a unit
xrap ap rda outp vss sg13_lv_nmos w=16u l=0.13u ng=1
xran an rda outn vss sg13_lv_nmos w=16u l=0.13u ng=1

* reset to vcm, 2u a unit
xzap ap rst vcm vss sg13_lv_nmos w=8u l=0.13u ng=1
xzan an rst vcm vss sg13_lv_nmos w=8u l=0.13u ng=1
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
