* written by benches/start_at_vcm.py; edit the script, not this file

* the nodes that only off switches reach (cells, history capacitors, sampling lines) are all but
* floating in the operating point, which then fails on the extracted bank at the cold corners, and
* ngspice's 10 us pseudo-transient fallback leaves the LNTA gates short of their 5 us bias time
* constant. KLU and 1 Gohm from every node to ground make it converge. The shunt drains at most
* 1.4e-4 of a cell's charge over its longest hold.
.option klu rshunt=1e9

* floating nodes of the sampling network start at vcm
* reached only through switches and coupling capacitors, they sit near 0 V in the operating point,
* and the first resets of 25 pF of cells then pull vcm down by 80 mV, which its divider restores
* only over microseconds; ideal switches hold every such node at the bias block's vcm in the
* operating point and open at 1 ns

vstart start 0 pwl(0 1 1n 1 1.03n 0)
.model start_switch sw(vt=0.5 ron=100 roff=1e15)

sstart0 xdut.xsamp.decp xdut.vcm start 0 start_switch
sstart1 xdut.xsamp.decn xdut.vcm start 0 start_switch
sstart2 xdut.xsamp.hip xdut.vcm start 0 start_switch
sstart3 xdut.xsamp.hin xdut.vcm start 0 start_switch
sstart4 xdut.xsamp.hqp xdut.vcm start 0 start_switch
sstart5 xdut.xsamp.hqn xdut.vcm start 0 start_switch
sstart6 xdut.i0p xdut.vcm start 0 start_switch
sstart7 xdut.i0n xdut.vcm start 0 start_switch
sstart8 xdut.i1p xdut.vcm start 0 start_switch
sstart9 xdut.i1n xdut.vcm start 0 start_switch
sstart10 xdut.q0p xdut.vcm start 0 start_switch
sstart11 xdut.q0n xdut.vcm start 0 start_switch
sstart12 xdut.q1p xdut.vcm start 0 start_switch
sstart13 xdut.q1n xdut.vcm start 0 start_switch
sstart14 xdut.filt_ip xdut.vcm start 0 start_switch
sstart15 xdut.filt_in xdut.vcm start 0 start_switch
sstart16 xdut.filt_qp xdut.vcm start 0 start_switch
sstart17 xdut.filt_qn xdut.vcm start 0 start_switch
sstart18 xdut.xsinci.xbank0_xc0_ap xdut.vcm start 0 start_switch
sstart19 xdut.xsinci.xbank0_xc0_an xdut.vcm start 0 start_switch
sstart20 xdut.xsinci.xbank0_xc0_bp xdut.vcm start 0 start_switch
sstart21 xdut.xsinci.xbank0_xc0_bn xdut.vcm start 0 start_switch
sstart22 xdut.xsinci.xbank0_xc1_ap xdut.vcm start 0 start_switch
sstart23 xdut.xsinci.xbank0_xc1_an xdut.vcm start 0 start_switch
sstart24 xdut.xsinci.xbank0_xc1_bp xdut.vcm start 0 start_switch
sstart25 xdut.xsinci.xbank0_xc1_bn xdut.vcm start 0 start_switch
sstart26 xdut.xsinci.xbank0_xc2_ap xdut.vcm start 0 start_switch
sstart27 xdut.xsinci.xbank0_xc2_an xdut.vcm start 0 start_switch
sstart28 xdut.xsinci.xbank0_xc2_bp xdut.vcm start 0 start_switch
sstart29 xdut.xsinci.xbank0_xc2_bn xdut.vcm start 0 start_switch
sstart30 xdut.xsinci.xbank0_xc3_ap xdut.vcm start 0 start_switch
sstart31 xdut.xsinci.xbank0_xc3_an xdut.vcm start 0 start_switch
sstart32 xdut.xsinci.xbank1_xc0_ap xdut.vcm start 0 start_switch
sstart33 xdut.xsinci.xbank1_xc0_an xdut.vcm start 0 start_switch
sstart34 xdut.xsinci.xbank1_xc0_bp xdut.vcm start 0 start_switch
sstart35 xdut.xsinci.xbank1_xc0_bn xdut.vcm start 0 start_switch
sstart36 xdut.xsinci.xbank1_xc1_ap xdut.vcm start 0 start_switch
sstart37 xdut.xsinci.xbank1_xc1_an xdut.vcm start 0 start_switch
sstart38 xdut.xsinci.xbank1_xc1_bp xdut.vcm start 0 start_switch
sstart39 xdut.xsinci.xbank1_xc1_bn xdut.vcm start 0 start_switch
sstart40 xdut.xsinci.xbank1_xc2_ap xdut.vcm start 0 start_switch
sstart41 xdut.xsinci.xbank1_xc2_an xdut.vcm start 0 start_switch
sstart42 xdut.xsinci.xbank1_xc2_bp xdut.vcm start 0 start_switch
sstart43 xdut.xsinci.xbank1_xc2_bn xdut.vcm start 0 start_switch
sstart44 xdut.xsinci.xbank1_xc3_ap xdut.vcm start 0 start_switch
sstart45 xdut.xsinci.xbank1_xc3_an xdut.vcm start 0 start_switch
sstart46 xdut.xsinci.xbank2_xc0_ap xdut.vcm start 0 start_switch
sstart47 xdut.xsinci.xbank2_xc0_an xdut.vcm start 0 start_switch
sstart48 xdut.xsinci.xbank2_xc0_bp xdut.vcm start 0 start_switch
sstart49 xdut.xsinci.xbank2_xc0_bn xdut.vcm start 0 start_switch
sstart50 xdut.xsinci.xbank2_xc1_ap xdut.vcm start 0 start_switch
sstart51 xdut.xsinci.xbank2_xc1_an xdut.vcm start 0 start_switch
sstart52 xdut.xsinci.xbank2_xc1_bp xdut.vcm start 0 start_switch
sstart53 xdut.xsinci.xbank2_xc1_bn xdut.vcm start 0 start_switch
sstart54 xdut.xsinci.xbank2_xc2_ap xdut.vcm start 0 start_switch
sstart55 xdut.xsinci.xbank2_xc2_an xdut.vcm start 0 start_switch
sstart56 xdut.xsinci.xbank2_xc2_bp xdut.vcm start 0 start_switch
sstart57 xdut.xsinci.xbank2_xc2_bn xdut.vcm start 0 start_switch
sstart58 xdut.xsinci.xbank2_xc3_ap xdut.vcm start 0 start_switch
sstart59 xdut.xsinci.xbank2_xc3_an xdut.vcm start 0 start_switch
sstart60 xdut.xsincq.xbank0_xc0_ap xdut.vcm start 0 start_switch
sstart61 xdut.xsincq.xbank0_xc0_an xdut.vcm start 0 start_switch
sstart62 xdut.xsincq.xbank0_xc0_bp xdut.vcm start 0 start_switch
sstart63 xdut.xsincq.xbank0_xc0_bn xdut.vcm start 0 start_switch
sstart64 xdut.xsincq.xbank0_xc1_ap xdut.vcm start 0 start_switch
sstart65 xdut.xsincq.xbank0_xc1_an xdut.vcm start 0 start_switch
sstart66 xdut.xsincq.xbank0_xc1_bp xdut.vcm start 0 start_switch
sstart67 xdut.xsincq.xbank0_xc1_bn xdut.vcm start 0 start_switch
sstart68 xdut.xsincq.xbank0_xc2_ap xdut.vcm start 0 start_switch
sstart69 xdut.xsincq.xbank0_xc2_an xdut.vcm start 0 start_switch
sstart70 xdut.xsincq.xbank0_xc2_bp xdut.vcm start 0 start_switch
sstart71 xdut.xsincq.xbank0_xc2_bn xdut.vcm start 0 start_switch
sstart72 xdut.xsincq.xbank0_xc3_ap xdut.vcm start 0 start_switch
sstart73 xdut.xsincq.xbank0_xc3_an xdut.vcm start 0 start_switch
sstart74 xdut.xsincq.xbank1_xc0_ap xdut.vcm start 0 start_switch
sstart75 xdut.xsincq.xbank1_xc0_an xdut.vcm start 0 start_switch
sstart76 xdut.xsincq.xbank1_xc0_bp xdut.vcm start 0 start_switch
sstart77 xdut.xsincq.xbank1_xc0_bn xdut.vcm start 0 start_switch
sstart78 xdut.xsincq.xbank1_xc1_ap xdut.vcm start 0 start_switch
sstart79 xdut.xsincq.xbank1_xc1_an xdut.vcm start 0 start_switch
sstart80 xdut.xsincq.xbank1_xc1_bp xdut.vcm start 0 start_switch
sstart81 xdut.xsincq.xbank1_xc1_bn xdut.vcm start 0 start_switch
sstart82 xdut.xsincq.xbank1_xc2_ap xdut.vcm start 0 start_switch
sstart83 xdut.xsincq.xbank1_xc2_an xdut.vcm start 0 start_switch
sstart84 xdut.xsincq.xbank1_xc2_bp xdut.vcm start 0 start_switch
sstart85 xdut.xsincq.xbank1_xc2_bn xdut.vcm start 0 start_switch
sstart86 xdut.xsincq.xbank1_xc3_ap xdut.vcm start 0 start_switch
sstart87 xdut.xsincq.xbank1_xc3_an xdut.vcm start 0 start_switch
sstart88 xdut.xsincq.xbank2_xc0_ap xdut.vcm start 0 start_switch
sstart89 xdut.xsincq.xbank2_xc0_an xdut.vcm start 0 start_switch
sstart90 xdut.xsincq.xbank2_xc0_bp xdut.vcm start 0 start_switch
sstart91 xdut.xsincq.xbank2_xc0_bn xdut.vcm start 0 start_switch
sstart92 xdut.xsincq.xbank2_xc1_ap xdut.vcm start 0 start_switch
sstart93 xdut.xsincq.xbank2_xc1_an xdut.vcm start 0 start_switch
sstart94 xdut.xsincq.xbank2_xc1_bp xdut.vcm start 0 start_switch
sstart95 xdut.xsincq.xbank2_xc1_bn xdut.vcm start 0 start_switch
sstart96 xdut.xsincq.xbank2_xc2_ap xdut.vcm start 0 start_switch
sstart97 xdut.xsincq.xbank2_xc2_an xdut.vcm start 0 start_switch
sstart98 xdut.xsincq.xbank2_xc2_bp xdut.vcm start 0 start_switch
sstart99 xdut.xsincq.xbank2_xc2_bn xdut.vcm start 0 start_switch
sstart100 xdut.xsincq.xbank2_xc3_ap xdut.vcm start 0 start_switch
sstart101 xdut.xsincq.xbank2_xc3_an xdut.vcm start 0 start_switch
