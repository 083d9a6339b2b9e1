`timescale 1ps / 1ps

module sequencer (
    input  logic        clk2,
    input  logic        rst_n,
    input  logic        lo_half,
    output logic [20:0] phase_i,
    output logic [20:0] phase_q
);

    // reset release on each ring's own edge
    logic [1:0] sync_i;
    logic       rst_i_n;
    logic       rst_q_n;

    always_ff @(posedge clk2 or negedge rst_n)
        if (!rst_n) sync_i <= 2'b00;
        else        sync_i <= {sync_i[0], 1'b1};

    assign rst_i_n = sync_i[1];

    // the Q ring leaves reset only after the I ring has
    always_ff @(negedge clk2 or negedge rst_n)
        if (!rst_n) rst_q_n <= 1'b0;
        else        rst_q_n <= rst_i_n;

    // slot parity, sampled while lo_half is stable
    logic after_plus;

    always_ff @(negedge clk2 or negedge rst_i_n)
        if (!rst_i_n) after_plus <= 1'b0;
        else          after_plus <= lo_half;

    // I ring: lead_i[s] is high from R(s-1) to R(s), trail_i[s] from F(s-1) to F(s).
    // Stage 0 loads only on the edge that opens slot 11 (an I- window), so slot 0
    // always falls on I+. At that edge a token in step sits on an odd stage, so
    // the repair NOR looks at the odd stages alone. A token out of step reaches
    // stage 11 on the other edges and is dropped, so every fault is gone within
    // one revolution.
    logic [11:0] lead_i;
    logic [11:0] trail_i;
    logic        load_i;

    assign load_i = after_plus & ~(lead_i[1] | lead_i[3] | lead_i[5] | lead_i[7] | lead_i[9]);

    always_ff @(posedge clk2 or negedge rst_i_n)
        if (!rst_i_n) lead_i <= '0;
        else          lead_i <= {lead_i[10:0], load_i};

    always_ff @(negedge clk2 or negedge rst_i_n)
        if (!rst_i_n) trail_i <= '0;
        else          trail_i <= lead_i;

    // Q ring on the opposite edge. Its stage 0 is loaded from stage 0 of the I
    // ring, so it can never settle out of step with it, and a stray Q token
    // falls off stage 11.
    logic [11:0] lead_q;
    logic [11:0] trail_q;

    always_ff @(negedge clk2 or negedge rst_q_n)
        if (!rst_q_n) lead_q <= '0;
        else          lead_q <= {lead_q[10:0], lead_i[0]};

    always_ff @(posedge clk2 or negedge rst_q_n)
        if (!rst_q_n) trail_q <= '0;
        else          trail_q <= lead_q;

    // phase taps
    always_comb begin
        phase_i[11:0] = lead_i | trail_i;
        phase_q[11:0] = lead_q | trail_q;

        for (int bank = 0; bank < 3; bank++) begin
            phase_i[12 + (bank + 1) % 3] = lead_i[4 * bank + 1];
            phase_i[15 + (bank + 2) % 3] = lead_i[4 * bank + 1];
            phase_i[18 + (bank + 1) % 3] = trail_i[4 * bank + 2];

            phase_q[12 + (bank + 1) % 3] = lead_q[4 * bank + 1];
            phase_q[15 + (bank + 2) % 3] = lead_q[4 * bank + 1];
            phase_q[18 + (bank + 1) % 3] = trail_q[4 * bank + 2];
        end
    end

endmodule
