* off-chip lumped input match, one series gate branch and one degeneration inductor per side
* the board parts have no kit model, so each inductor is L with the series R of Q 15 at 433.92 MHz
* and each capacitor C with the series R of Q 100

.subckt rf_match src_p src_n rf_p rf_n deg_p deg_n vss

* dc block, 100 pF
Cblock_p src_p block_p 100p
Rblock_p block_p gate_p 0.0367
Cblock_n src_n block_n 100p
Rblock_n block_n gate_n 0.0367

* gate inductors, resonate the lnta input capacitance at 433.92 MHz
Lgate_p gate_p lgate_p 59.0n
Rgate_p lgate_p rf_p 10.72
Lgate_n gate_n lgate_n 59.0n
Rgate_n lgate_n rf_n 10.72

* degeneration inductors, set the real part of the input to 25 ohm per side
Ldeg_p deg_p ldeg_p 1.6n
Rdeg_p ldeg_p vss 0.2908
Ldeg_n deg_n ldeg_n 1.6n
Rdeg_n ldeg_n vss 0.2908

.ends rf_match
