`timescale 1ps / 1ps

// d_cosim takes each port as a bit list, most significant bit first, in the
// order declared here. The ivlng shim hangs on a port wider than 32 bits, so
// the phases leave as two 21-bit vectors rather than one.
module sequencer_cosim (
    input  logic [2:0]  drive,
    output logic [20:0] phase_q,
    output logic [20:0] phase_i
);

    sequencer core (
        .clk2   (drive[0]),
        .rst_n  (drive[1]),
        .lo_half(drive[2]),
        .phase_i(phase_i),
        .phase_q(phase_q)
    );

endmodule
