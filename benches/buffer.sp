rio-sinc output buffers: current-source margin, settling and supply current with a held full-scale input

.include spice/bias.spice
.include spice/out_buffer.spice

* filter outputs at -27 dBm per tone and slow_cold, as the channel run at that level reads them:
* a mean of 0.15 V and a 0.35 V top in the read windows. For typical at its 1 dB compression
* level, run with filt_cm=0.21 and swing=0.28
.param filt_cm=0.15
.param swing=0.2
.param f_if=3.39e6
.param ts={1/216.96e6}
* times of the step run; its measures below take them as numbers
.param t_step=50n
.param t_hold=30n
.param t_tones=120n

vsupply supply 0 {vdd}
rsupply supply vdd 1
* meter for the four buffers' supply
vbuffers vdd vdd_buf 0

xbias vdd 0 vgn vcasn vbp vcm vbl cm_ctrl cm_sense bias

* filter outputs held for a sample, through the hold capacitance of the bank
* the i pair first takes a full-scale differential step up at 50 ns and down at 80 ns, and
* the tones start at 120 ns, once the step has been measured
vstep step 0 pwl(0 {-swing} {t_step} {-swing} {t_step+50p} {swing} {t_step+t_hold} {swing}
+ {t_step+t_hold+50p} {-swing} {t_tones-5n} {-swing} {t_tones-5n+50p} 0)
bip hold_ip 0 v = filt_cm + v(step) + (time > t_tones)*swing*sin(2*pi*f_if*ts*floor(time/ts))
bin hold_in 0 v = filt_cm - v(step) - (time > t_tones)*swing*sin(2*pi*f_if*ts*floor(time/ts))
bqp hold_qp 0 v = filt_cm + (time > t_tones)*swing*cos(2*pi*f_if*ts*floor(time/ts))
bqn hold_qn 0 v = filt_cm - (time > t_tones)*swing*cos(2*pi*f_if*ts*floor(time/ts))
rip hold_ip filt_ip 100
rin hold_in filt_in 100
rqp hold_qp filt_qp 100
rqn hold_qn filt_qn 100
cip filt_ip 0 0.86p
cin filt_in 0 0.86p
cqp filt_qp 0 0.86p
cqn filt_qn 0 0.86p

xbufip vdd_buf 0 filt_ip out_ip vbp out_buffer
xbufin vdd_buf 0 filt_in out_in vbp out_buffer
xbufqp vdd_buf 0 filt_qp out_qp vbp out_buffer
xbufqn vdd_buf 0 filt_qn out_qn vbp out_buffer
xadc1 out_ip 0 cap_cmim w=14.1u l=14.1u
xadc2 out_in 0 cap_cmim w=14.1u l=14.1u
xadc3 out_qp 0 cap_cmim w=14.1u l=14.1u
xadc4 out_qn 0 cap_cmim w=14.1u l=14.1u

.control
set num_threads=1
save all @n.xbufip.xsrc.nsg13_lv_pmos[vdss] @n.xbufin.xsrc.nsg13_lv_pmos[vdss]
save @n.xbufqp.xsrc.nsg13_lv_pmos[vdss] @n.xbufqn.xsrc.nsg13_lv_pmos[vdss]

* quiet operating point
op
let buffer_ua = i(vbuffers)/4*1e6
let reference_ua = abs(@n.xbias.xmp_bp.nsg13_lv_pmos[ids])*1e6
let out_cm = v(out_qp)
let fol_vgs = v(filt_qp) - v(out_qp)
let src_vdss = @n.xbufqp.xsrc.nsg13_lv_pmos[vdss]
let quiet_margin = v(vdd) - v(out_qp) - @n.xbufqp.xsrc.nsg13_lv_pmos[vdss]
let buffers_mw = i(vbuffers)*v(vdd)*1e3
print buffer_ua reference_ua out_cm fol_vgs src_vdss quiet_margin buffers_mw

* step, then held tones over most of one period of the wanted tone
tran 10p 420n 0 10p
let m_ip = v(vdd) - v(out_ip) - @n.xbufip.xsrc.nsg13_lv_pmos[vdss]
let m_in = v(vdd) - v(out_in) - @n.xbufin.xsrc.nsg13_lv_pmos[vdss]
let m_qp = v(vdd) - v(out_qp) - @n.xbufqp.xsrc.nsg13_lv_pmos[vdss]
let m_qn = v(vdd) - v(out_qn) - @n.xbufqn.xsrc.nsg13_lv_pmos[vdss]
meas tran margin_ip min m_ip from=130n to=420n
meas tran margin_in min m_in from=130n to=420n
meas tran margin_qp min m_qp from=130n to=420n
meas tran margin_qn min m_qn from=130n to=420n
let buffer_margin_v = min(min(margin_ip, margin_in), min(margin_qp, margin_qn))
meas tran out_top max v(out_ip) from=130n to=420n
meas tran filt_top max v(filt_ip) from=130n to=420n

* differential error of a full-scale step either way at the end of one sample
let out_i = v(out_ip) - v(out_in)
meas tran rise_at find out_i at=54.609n
meas tran rise_final find out_i at=80n
meas tran fall_at find out_i at=84.609n
meas tran fall_final find out_i at=110n
let step_size = rise_final - fall_final
let rise_error_pct = 100*abs(rise_at - rise_final)/step_size
let fall_error_pct = 100*abs(fall_at - fall_final)/step_size

* time to settle within 0.1% of the step
let rise_excess = abs(out_i - rise_final)/step_size - 1e-3
let fall_excess = abs(out_i - fall_final)/step_size - 1e-3
meas tran rise_cross when rise_excess=0 cross=last from=50n to=79n
meas tran fall_cross when fall_excess=0 cross=last from=80n to=109n
let rise_settle_ns = (rise_cross - 50n)*1e9
let fall_settle_ns = (fall_cross - 80n)*1e9
print buffer_margin_v out_top filt_top step_size rise_error_pct fall_error_pct rise_settle_ns fall_settle_ns
.endc

.end
