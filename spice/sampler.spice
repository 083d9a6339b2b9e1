* sampler: LO drivers, Cdec, I and Q sampling pairs, rotated history capacitors, clk2 gate and slot latch

.subckt lo_driver vdd vss in inb out
* first stage: small load on the 50 ohm LO line
xn1 inb in vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xp1 inb in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xn2 mid inb vss vss sg13_lv_nmos w=5u l=0.13u ng=2
xp2 mid inb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4
xn3 outb mid vss vss sg13_lv_nmos w=10u l=0.13u ng=4
xp3 outb mid vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8
* last stage drives 144 um of switch gates and the line
xn4 out outb vss vss sg13_lv_nmos w=24u l=0.13u ng=6
xp4 out outb vdd vdd sg13_lv_pmos w=48u l=0.13u ng=12
cw out vss 30f
.ends lo_driver

.subckt sample_path vss go_pos go_neg decp decn hp hn s0p s0n s1p s1n
* sampling pairs: straight on the positive phase, crossed on the negative; small, as their junctions load dec
xs0p decp go_pos s0p vss sg13_lv_nmos w=24u l=0.13u ng=4
xs0n decn go_pos s0n vss sg13_lv_nmos w=24u l=0.13u ng=4
xs1p decp go_neg s1n vss sg13_lv_nmos w=24u l=0.13u ng=4
xs1n decn go_neg s1p vss sg13_lv_nmos w=24u l=0.13u ng=4
* history switches sit behind the pairs, off dec: straight onto both nodes, which is crossed on I- seen from dec
* 48u: at 24u the extracted bank left 1.37% of a step at slow_cold once the sampling network
* started at its steady common mode
xhp s0p go_pos hp vss sg13_lv_nmos w=48u l=0.13u ng=8
xhn s0n go_pos hn vss sg13_lv_nmos w=48u l=0.13u ng=8
xhxp s1p go_neg hp vss sg13_lv_nmos w=48u l=0.13u ng=8
xhxn s1n go_neg hn vss sg13_lv_nmos w=48u l=0.13u ng=8
* floating history capacitor, 12 units, top plates split between the plates for symmetry
xch0 hp hn cap_cmim w=8.11u l=8.11u
xch1 hp hn cap_cmim w=8.11u l=8.11u
xch2 hp hn cap_cmim w=8.11u l=8.11u
xch3 hp hn cap_cmim w=8.11u l=8.11u
xch4 hp hn cap_cmim w=8.11u l=8.11u
xch5 hp hn cap_cmim w=8.11u l=8.11u
xch6 hn hp cap_cmim w=8.11u l=8.11u
xch7 hn hp cap_cmim w=8.11u l=8.11u
xch8 hn hp cap_cmim w=8.11u l=8.11u
xch9 hn hp cap_cmim w=8.11u l=8.11u
xch10 hn hp cap_cmim w=8.11u l=8.11u
xch11 hn hp cap_cmim w=8.11u l=8.11u
.ends sample_path

.subckt sampler vdd vss lo_ip lo_qp lo_in lo_qn lnta_p lnta_n
+ i0p i0n i1p i1n q0p q0n q1p q1n clk2 lo_half
xdip vdd vss lo_ip ip_b g_ip lo_driver
xdqp vdd vss lo_qp qp_b g_qp lo_driver
xdin vdd vss lo_in in_b g_in lo_driver
xdqn vdd vss lo_qn qn_b g_qn lo_driver

* coupling capacitors, top plate on dec
xcdp decp lnta_p cap_cmim w=36.45u l=36.45u
xcdn decn lnta_n cap_cmim w=36.45u l=36.45u
cwdp decp vss 30f
cwdn decn vss 30f

xpi vss g_ip g_in decp decn hip hin i0p i0n i1p i1n sample_path
xpq vss g_qp g_qn decp decn hqp hqn q0p q0n q1p q1n sample_path

* clk2 = lo_ip or lo_in
xna1 clk2_b ip_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xna2 clk2_b in_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xna3 clk2_b ip_b na_m vss sg13_lv_nmos w=2u l=0.13u ng=1
xna4 na_m in_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* the nand gives the or of the phases; two inverters buffer it for the sequencer's clock tree
xc1n c1 clk2_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xc1p c1 clk2_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xc2n clk2 c1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xc2p clk2 c1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4

* slot marker: nand latch set by lo_ip and cleared by lo_in, so it changes only on rising clk2 edges
* and holds still for a whole window either side of the falling edge that samples it, whatever lo_qp does
xsa1 half ip_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xsa2 half half_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xsa3 half ip_b sa_m vss sg13_lv_nmos w=2u l=0.13u ng=1
xsa4 sa_m half_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xsb1 half_b in_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xsb2 half_b half vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xsb3 half_b in_b sb_m vss sg13_lv_nmos w=2u l=0.13u ng=1
xsb4 sb_m half vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xh1n h1 half vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xh1p h1 half vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xh2n lo_half h1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xh2p lo_half h1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* the same two gates on the Q drivers, outputs unused: every LO driver's first stage then carries
* two gate loads, since a lighter Q stage moves the Q windows a few ps against I
xqa1 clkq_b qp_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xqa2 clkq_b qn_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xqa3 clkq_b qp_b qa_m vss sg13_lv_nmos w=2u l=0.13u ng=1
xqa4 qa_m qn_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xqs1 halfq qp_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xqs2 halfq halfq_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xqs3 halfq qp_b qs_m vss sg13_lv_nmos w=2u l=0.13u ng=1
xqs4 qs_m halfq_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xqr1 halfq_b qn_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xqr2 halfq_b halfq vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xqr3 halfq_b qn_b qr_m vss sg13_lv_nmos w=2u l=0.13u ng=1
xqr4 qr_m halfq vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends sampler
