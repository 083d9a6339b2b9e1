`timescale 1ps / 1ps

module sequencer (
    input  logic        clk2,
    input  logic        rst_n,
    input  logic        lo_half,
    output logic [20:0] phase_i,
    output logic [20:0] phase_q
);

    // reset release, one synchroniser for each clk2 edge
    // The last stage is copied so that each copy drives the resets of one group of flops,
    // because one flop driving every reset of an edge is too slow for the recovery check.
    // The copies sit in modules of their own, so synthesis does not merge them back into one.
    localparam int RISE_GROUPS = 4;
    localparam int FALL_GROUPS = 5;

    logic                     rise_first;
    logic                     fall_first;
    logic [RISE_GROUPS - 1:0] rise_ready;
    logic [FALL_GROUPS - 1:0] fall_ready;

    always_ff @(posedge clk2 or negedge rst_n)
        if (!rst_n) rise_first <= 1'b0;
        else        rise_first <= 1'b1;

    always_ff @(negedge clk2 or negedge rst_n)
        if (!rst_n) fall_first <= 1'b0;
        else        fall_first <= 1'b1;

    for (genvar group = 0; group < RISE_GROUPS; group++) begin : rise_release
        release_rise copy (.clk2(clk2), .rst_n(rst_n), .ready(rise_first), .release_n(rise_ready[group]));
    end

    for (genvar group = 0; group < FALL_GROUPS; group++) begin : fall_release
        release_fall copy (.clk2(clk2), .rst_n(rst_n), .ready(fall_first), .release_n(fall_ready[group]));
    end

    // slot parity, sampled while lo_half is steady
    // plus_seen holds lo_half of the window that just closed, so an I- window, and with it the
    // I+ window that follows, is known a whole cycle before the next edge. primed holds the
    // decision off until plus_seen has taken its first sample after reset.
    logic plus_seen;
    logic primed;

    always_ff @(negedge clk2 or negedge fall_ready[2])
        if (!fall_ready[2]) begin
            plus_seen <= 1'b0;
            primed    <= 1'b0;
        end else begin
            plus_seen <= lo_half;
            primed    <= 1'b1;
        end

    // I ring: lead_i[s] is high from R(s-1) to R(s), trail_i[s] from F(s-1) to F(s).
    // A leading stage feeds its trailing copy half a period later, so it drives nothing else
    // but the next stage. The select gates and the read and reset taps take copies of their
    // own, each set on the same edge as the stage that it stands for.
    // Stage 0 loads only on the edge that opens slot 11 (an I- window), so slot 0 always falls
    // on I+. The decision is formed after the falling edge before, from the trailing copies:
    // a token in step then sits on an even stage below 10, or on stage 10, which is the one
    // leaving. A token out of step reaches stage 11 on the other edges and is dropped, so
    // every fault is gone within one revolution.
    // load_i is a latch open while clk2 is high. It takes the decision while the falling
    // edge's flops hold still and keeps it through the next rising edge, so the decision
    // reaches the rising edge in a whole period. Its input is low while those flops are held
    // in reset, so it needs no reset of its own. load_q carries the decision to the Q ring.
    logic [11:0] lead_i;
    logic [11:0] trail_i;
    logic        load_next;
    logic        load_i;
    logic        load_q;

    assign load_next = primed & ~plus_seen
                       & ~(trail_i[0] | trail_i[2] | trail_i[4] | trail_i[6] | trail_i[8]);

    always_latch
        if (clk2) load_i <= load_next;

    always_ff @(negedge clk2 or negedge fall_ready[4])
        if (!fall_ready[4]) load_q <= 1'b0;
        else                load_q <= load_next;

    always_ff @(posedge clk2 or negedge rise_ready[0])
        if (!rise_ready[0]) lead_i <= '0;
        else                lead_i <= {lead_i[10:0], load_i};

    always_ff @(negedge clk2 or negedge fall_ready[0])
        if (!fall_ready[0]) trail_i <= '0;
        else                trail_i <= lead_i;

    logic [11:0] lead_copy_i;
    logic [2:0]  read_i;
    logic [2:0]  clear_i;

    always_ff @(posedge clk2 or negedge rise_ready[2])
        if (!rise_ready[2]) lead_copy_i <= '0;
        else                lead_copy_i <= {lead_i[10:0], load_i};

    // a reset of their own, or synthesis merges them with trail_q[0], [4] and [8]
    always_ff @(posedge clk2 or negedge rise_ready[3])
        if (!rise_ready[3]) read_i <= '0;
        else                read_i <= {lead_copy_i[8], lead_copy_i[4], lead_copy_i[0]};

    always_ff @(negedge clk2 or negedge fall_ready[4])
        if (!fall_ready[4]) clear_i <= '0;
        else                clear_i <= {trail_i[9], trail_i[5], trail_i[1]};

    // Q ring on the opposite edge. Its stage 0 takes the token that loads stage 0 of the I
    // ring, half a period later, so it can never settle out of step with it, and a stray Q
    // token falls off stage 11. Its trailing stages copy the I ring's leading copies, which
    // hold the same token a full period earlier, so no Q path crosses in half a period.
    logic [11:0] lead_q;
    logic [11:0] lead_copy_q;
    logic [11:0] trail_q;
    logic [2:0]  read_q;
    logic [2:0]  clear_q;

    always_ff @(negedge clk2 or negedge fall_ready[1])
        if (!fall_ready[1]) lead_q <= '0;
        else                lead_q <= {lead_q[10:0], load_q};

    always_ff @(negedge clk2 or negedge fall_ready[3])
        if (!fall_ready[3]) lead_copy_q <= '0;
        else                lead_copy_q <= {lead_q[10:0], load_q};

    always_ff @(posedge clk2 or negedge rise_ready[1])
        if (!rise_ready[1]) trail_q <= '0;
        else                trail_q <= lead_copy_i;

    always_ff @(negedge clk2 or negedge fall_ready[2])
        if (!fall_ready[2]) read_q <= '0;
        else                read_q <= {lead_q[8], lead_q[4], lead_q[0]};

    always_ff @(posedge clk2 or negedge rise_ready[3])
        if (!rise_ready[3]) clear_q <= '0;
        else                clear_q <= {trail_q[9], trail_q[5], trail_q[1]};

    // phase taps
    always_comb begin
        phase_i[11:0] = lead_copy_i | trail_i;
        phase_q[11:0] = lead_copy_q | trail_q;

        for (int bank = 0; bank < 3; bank++) begin
            phase_i[12 + (bank + 1) % 3] = read_i[bank];
            phase_i[15 + (bank + 2) % 3] = read_i[bank];
            phase_i[18 + (bank + 1) % 3] = clear_i[bank];

            phase_q[12 + (bank + 1) % 3] = read_q[bank];
            phase_q[15 + (bank + 2) % 3] = read_q[bank];
            phase_q[18 + (bank + 1) % 3] = clear_q[bank];
        end
    end

endmodule

(* keep_hierarchy *)
module release_rise (
    input  logic clk2,
    input  logic rst_n,
    input  logic ready,
    output logic release_n
);

    always_ff @(posedge clk2 or negedge rst_n)
        if (!rst_n) release_n <= 1'b0;
        else        release_n <= ready;

endmodule

(* keep_hierarchy *)
module release_fall (
    input  logic clk2,
    input  logic rst_n,
    input  logic ready,
    output logic release_n
);

    always_ff @(negedge clk2 or negedge rst_n)
        if (!rst_n) release_n <= 1'b0;
        else        release_n <= ready;

endmodule
