rc low-pass written with wrdata for the table reader's tests
v1 in 0 dc 0 ac 1 sin(0 1 1meg)
r1 in out 1k
c1 out 0 1n

.control
set wr_singlescale
set wr_vecnames
tran 100n 1u
wrdata rc_tran.txt v(in) v(out)
ac dec 4 1k 1meg
let zin = v(in) / (-i(v1))
wrdata rc_zin.txt zin v(out)
noise v(out) v1 dec 4 1k 1meg
setplot noise1
wrdata rc_noise.txt inoise_spectrum
.endc
.end
