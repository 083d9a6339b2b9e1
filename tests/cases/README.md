# Test inputs

`rc_tran.txt`, `rc_zin.txt` and `rc_noise.txt` are generated: ngspice 45 writes
them when `rc_wrdata.sp` is run in this folder (`ngspice -b rc_wrdata.sp`). They
hold real wrdata layouts (a transient, a complex AC vector and a noise
spectrum) for the table reader's tests.
