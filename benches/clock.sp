rio-sinc clock bench: clk2 and lo_half from the sampler, windows at the sampling switches' gates, one phase driver

.include spice/sampler.spice
.include spice/sinc_drivers.spice
.include benches/sequencer_pins.inc

.param fc=433.92e6
.param tlo={1/fc}

vsupply supply 0 {vdd}
rsupply supply vdd 1

* quadrature 25% LO through 50 ohm, 30 ps edges
vlo1 lo1 0 pulse(0 {vdd} 0 30p 30p {tlo/4-30p} {tlo})
vlo2 lo2 0 pulse(0 {vdd} {tlo/4} 30p 30p {tlo/4-30p} {tlo})
vlo3 lo3 0 pulse(0 {vdd} {tlo/2} 30p 30p {tlo/4-30p} {tlo})
vlo4 lo4 0 pulse(0 {vdd} {3*tlo/4} 30p 30p {tlo/4-30p} {tlo})
rlo1 lo1 lo_ip 50
rlo2 lo2 lo_qp 50
rlo3 lo3 lo_in 50
rlo4 lo4 lo_qn 50

* quiet LNTA outputs and sampling lines, held at mid-supply through 1 kohm
vmid mid 0 {vdd/2}
rlna_p mid lna_p 1k
rlna_n mid lna_n 1k
rline0 mid i0p 1k
rline1 mid i0n 1k
rline2 mid i1p 1k
rline3 mid i1n 1k
rline4 mid q0p 1k
rline5 mid q0n 1k
rline6 mid q1p 1k
rline7 mid q1n 1k

xsamp vdd 0 lo_ip lo_qp lo_in lo_qn lna_p lna_n i0p i0n i1p i1n q0p q0n q1p q1n clk2 lo_half sampler
xpins 0 clk2 rst_n lo_half sequencer_pins
rrst rst_n 0 1k

* one phase driver, fed by a kit output cell from clk2, into the gates of one cell select (64 um)
xcell sel_in clk2 vdd 0 sg13g2_buf_1
xdrive vdd 0 sel_in sel sinc_driver
xg0 mid sel mid 0 sg13_lv_nmos w=8u l=0.13u ng=1
xg1 mid sel mid 0 sg13_lv_nmos w=24u l=0.13u ng=1
xg2 mid sel mid 0 sg13_lv_nmos w=8u l=0.13u ng=1
xg3 mid sel mid 0 sg13_lv_nmos w=24u l=0.13u ng=1

.control
save v(clk2) v(lo_half) v(xsamp.g_ip) v(xsamp.g_qp) v(xsamp.g_in) v(xsamp.g_qn) v(sel_in) v(sel) v(vdd)
tran 2p 14n
rusage all

let level = 0.5 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]
let low = 0.1 * v(vdd)[0]
let t3 = 3 * 2.30457e-9
let t4 = 4 * 2.30457e-9

* clk2 rises with I+ (lo_ip) and with I- (lo_in), and falls at the end of each
meas tran rise_plus when v(clk2)=$&level rise=1 td=$&t3
meas tran fall_plus when v(clk2)=$&level fall=1 td=$&t3
meas tran rise_minus when v(clk2)=$&level rise=2 td=$&t3
meas tran fall_minus when v(clk2)=$&level fall=2 td=$&t3
meas tran rise_next when v(clk2)=$&level rise=3 td=$&t3
let clk2_high_plus_ns = 1e9 * (fall_plus - rise_plus)
let clk2_high_minus_ns = 1e9 * (fall_minus - rise_minus)
let clk2_period_plus_ns = 1e9 * (rise_minus - rise_plus)
let clk2_period_minus_ns = 1e9 * (rise_next - rise_minus)
echo "clk2_high_plus_ns = $&clk2_high_plus_ns"
echo "clk2_high_minus_ns = $&clk2_high_minus_ns"
echo "clk2_period_plus_ns = $&clk2_period_plus_ns"
echo "clk2_period_minus_ns = $&clk2_period_minus_ns"

* clk2 edges between 20% and 80%, as the kit's Liberty measures a slew
let lower = 0.2 * v(vdd)[0]
let upper = 0.8 * v(vdd)[0]
meas tran up_low when v(clk2)=$&lower rise=1 td=$&t3
meas tran up_high when v(clk2)=$&upper rise=1 td=$&t3
meas tran down_high when v(clk2)=$&upper fall=1 td=$&t3
meas tran down_low when v(clk2)=$&lower fall=1 td=$&t3
let clk2_rise_ns = 1e9 * (up_high - up_low)
let clk2_fall_ns = 1e9 * (down_low - down_high)
echo "clk2_rise_ns = $&clk2_rise_ns"
echo "clk2_fall_ns = $&clk2_fall_ns"

* A window's select is set by the clk2 edge one slot before it: I+ in period 4 by the
* rise of I- in period 3, I- by the rise of I+, Q+ by the fall that ends I-, Q- by the
* fall that ends I+. The window opens as its gate crosses half the supply.
meas tran open_plus when v(xsamp.g_ip)=$&level rise=1 td=$&t4
meas tran open_minus when v(xsamp.g_in)=$&level rise=1 td=$&t3
meas tran open_qplus when v(xsamp.g_qp)=$&level rise=1 td=$&t4
meas tran open_qminus when v(xsamp.g_qn)=$&level rise=1 td=$&t3
let lag_ip_ns = 1e9 * (open_plus - rise_minus)
let lag_in_ns = 1e9 * (open_minus - rise_plus)
let lag_qp_ns = 1e9 * (open_qplus - fall_minus)
let lag_qn_ns = 1e9 * (open_qminus - fall_plus)
echo "lag_ip_ns = $&lag_ip_ns"
echo "lag_in_ns = $&lag_in_ns"
echo "lag_qp_ns = $&lag_qp_ns"
echo "lag_qn_ns = $&lag_qn_ns"

* the slot marker changes after the rising clk2 edges only
meas tran half_up when v(lo_half)=$&level rise=1 td=$&t3
meas tran half_down when v(lo_half)=$&level fall=1 td=$&t3
let half_rise_ns = 1e9 * (half_up - rise_plus)
let half_fall_ns = 1e9 * (half_down - rise_minus)
echo "half_rise_ns = $&half_rise_ns"
echo "half_fall_ns = $&half_fall_ns"

* phase driver: input at half the supply to output at 90% rising and 10% falling
meas tran drive_in_up when v(sel_in)=$&level rise=1 td=$&t3
meas tran drive_out_up when v(sel)=$&high rise=1 td=$&t3
meas tran drive_in_down when v(sel_in)=$&level fall=1 td=$&t3
meas tran drive_out_down when v(sel)=$&low fall=1 td=$&drive_in_down
let drive_rise_ns = 1e9 * (drive_out_up - drive_in_up)
let drive_fall_ns = 1e9 * (drive_out_down - drive_in_down)
echo "drive_rise_ns = $&drive_rise_ns"
echo "drive_fall_ns = $&drive_fall_ns"
.endc

.end
