`timescale 1ps / 1fs

module tb_sequencer;

    localparam real QUARTER = 576.15;   // one LO phase at 433.92 MHz
    localparam int  WINDOW = 96;        // quarters watched after each disturbance
    // A stray token leaves the I ring within one revolution (12 clk2 cycles).
    // Its phases outlast it by the Q ring's half cycle and the half cycle a
    // select holds after its token moves on, so the outputs get 13.
    localparam int  LIMIT = 13;

    logic [3:0]  lo = '0;               // lo_ip, lo_qp, lo_in, lo_qn
    logic        clk2;
    logic        lo_half = 1'b0;
    logic        rst_n = 1'b1;

    // LO phase delays in ps, in the order of lo
    real         skew[4] = '{0.0, 0.0, 0.0, 0.0};
    realtime     origin;

    // clk2 gate and slot latch of the sampler
    assign clk2 = lo[0] | lo[2];

    always @(lo[0] or lo[2])
        if (lo[0])      lo_half = 1'b1;
        else if (lo[2]) lo_half = 1'b0;
    wire  [20:0] phase_i;
    wire  [20:0] phase_q;

    sequencer dut (
        .clk2   (clk2),
        .rst_n  (rst_n),
        .lo_half(lo_half),
        .phase_i(phase_i),
        .phase_q(phase_q)
    );

    int failures = 0;
    int unknown_outputs = 0;

    // ideal phases
    // Quarter q holds I window n = q/2 while clk2 is high (q even) and Q window n
    // while it is low. Window n is slot (n - offset) mod 12, and only even offsets
    // are tried, so slot 0 must fall on I+.
    function automatic logic [41:0] reference(int q, int offset);
        logic [20:0] ideal_i;
        logic [20:0] ideal_q;
        int          slot;
        int          bank;
        int          cell_index;
        bit          high;

        high = (q % 2 == 0);
        slot = ((q / 2 - offset) % 12 + 12) % 12;
        bank = slot / 4;
        cell_index = slot % 4;
        ideal_i = '0;
        ideal_q = '0;

        if (high) begin
            ideal_i[slot] = 1'b1;
            ideal_i[(slot + 1) % 12] = 1'b1;
            ideal_q[slot] = 1'b1;
        end else begin
            ideal_i[(slot + 1) % 12] = 1'b1;
            ideal_q[slot] = 1'b1;
            ideal_q[(slot + 1) % 12] = 1'b1;
        end

        if (cell_index == 0) begin
            ideal_i[12 + (bank + 1) % 3] = 1'b1;
            ideal_i[15 + (bank + 2) % 3] = 1'b1;
        end
        if ((cell_index == 1 && !high) || (cell_index == 2 && high))
            ideal_i[18 + (bank + 1) % 3] = 1'b1;

        if ((cell_index == 0 && !high) || (cell_index == 1 && high)) begin
            ideal_q[12 + (bank + 1) % 3] = 1'b1;
            ideal_q[15 + (bank + 2) % 3] = 1'b1;
        end
        if (cell_index == 2)
            ideal_q[18 + (bank + 1) % 3] = 1'b1;

        return {ideal_q, ideal_i};
    endfunction

    // phase pairs that share a node
    int pair_first[$];
    int pair_second[$];

    function automatic void add_pair(int first, int second);
        pair_first.push_back(first);
        pair_second.push_back(second);
    endfunction

    initial begin
        for (int a = 0; a < 12; a++)
            for (int b = a + 2; b < 12; b += 2)
                add_pair(a, b);
        for (int bank = 0; bank < 3; bank++) begin
            for (int cell_index = 0; cell_index < 4; cell_index++) begin
                add_pair(4 * bank + cell_index, 12 + bank);
                add_pair(4 * bank + cell_index, 15 + bank);
                add_pair(4 * bank + cell_index, 18 + bank);
            end
            add_pair(12 + bank, 15 + bank);
            add_pair(12 + bank, 18 + bank);
            add_pair(15 + bank, 18 + bank);
            add_pair(12 + bank, 12 + (bank + 1) % 3);
            add_pair(15 + bank, 15 + (bank + 1) % 3);
            add_pair(12 + bank, 15 + (bank + 2) % 3);
        end
    end

    // Outputs change only on clk2 edges, so one sample per quarter sees every
    // state. Two phases on one node must never share a quarter or sit in
    // neighbouring quarters, which leaves at least 576 ps between them.
    function automatic int conflicts(logic [20:0] present, logic [20:0] earlier);
        int count = 0;
        for (int p = 0; p < pair_first.size(); p++) begin
            if (present[pair_first[p]] && present[pair_second[p]])
                count++;
            if (present[pair_first[p]] && earlier[pair_second[p]])
                count++;
            if (earlier[pair_first[p]] && present[pair_second[p]])
                count++;
        end
        return count;
    endfunction

    // case record
    bit          watching = 0;
    int          case_start;
    bit          mismatch[6][WINDOW];
    int          clash[WINDOW];
    int          quarter = -1;
    logic [41:0] previous = '0;

    // Quarter q nominally holds LO phase q mod 4 (I+, Q+, I-, Q-), and each
    // phase is moved by its own skew of up to 100 ps. The sample at 0.625 of a
    // quarter stays clear of every clk2 edge.
    task automatic wait_until(realtime instant);
        if (instant > $realtime)
            #(instant - $realtime);
    endtask

    task automatic drive_phase(int index);
        for (int period = 0; ; period++) begin
            wait_until(origin + (4 * period + index) * QUARTER + skew[index]);
            lo[index] = 1'b1;
            wait_until(origin + (4 * period + index + 1) * QUARTER + skew[index]);
            lo[index] = 1'b0;
        end
    endtask

    initial begin
        origin = $realtime + QUARTER;
        fork
            drive_phase(0);
            drive_phase(1);
            drive_phase(2);
            drive_phase(3);
        join_none
        forever begin
            wait_until(origin + (quarter + 1) * QUARTER);
            quarter++;
            wait_until(origin + (quarter + 0.625) * QUARTER);
            sample();
        end
    end

    task automatic sample();
        logic [41:0] present;
        int          index;

        present = {phase_q, phase_i};
        if ($isunknown(present))
            unknown_outputs++;

        if (watching) begin
            index = quarter - case_start;
            if (index >= 0 && index < WINDOW) begin
                for (int o = 0; o < 6; o++)
                    mismatch[o][index] = (present !== reference(quarter, 2 * o));
                clash[index] = conflicts(present[20:0], previous[20:0]) +
                               conflicts(present[41:21], previous[41:21]);
            end
        end
        previous = present;
    endtask

    // Recovery is the first quarter from which every later sample matches the
    // reference. A clash up to that quarter is the fault itself, since a token
    // that falls off still clashes once with its successor. After a reset
    // every clash counts.
    task automatic close_case(string name, bit reset_case);
        int best = -1;
        int recovery = WINDOW;
        int cycles;
        int late_clash = 0;

        for (int o = 0; o < 6; o++)
            if (!mismatch[o][WINDOW - 1]) begin
                int first = WINDOW;
                for (int i = WINDOW - 1; i >= 0 && !mismatch[o][i]; i--)
                    first = i;
                if (first < recovery) begin
                    recovery = first;
                    best = o;
                end
            end

        for (int i = 0; i < WINDOW; i++)
            if (reset_case || i > recovery)
                late_clash += clash[i];

        if (best < 0) begin
            $display("%-56s never matches the reference", name);
            failures++;
        end else begin
            cycles = (recovery + 1) / 2;
            $display("%-56s recovered in %0d clk2 cycles, slot 0 at I window %0d",
                     name, cycles, (2 * best) % 12);
            if (cycles > LIMIT) begin
                $display("%-56s takes longer than %0d clk2 cycles", name, LIMIT);
                failures++;
            end
        end
        if (late_clash > 0) begin
            $display("%-56s has %0d phase clashes on a shared node", name, late_clash);
            failures += late_clash;
        end
    endtask

    task automatic finish_watch(string name, bit reset_case);
        wait (quarter == case_start + WINDOW);
        #(0.1 * QUARTER);
        watching = 0;
        close_case(name, reset_case);
    endtask

    // wait to a fraction of a quarter with the given index modulo 4
    task automatic go_to(int phase, real fraction);
        @(quarter);
        while (quarter % 4 != phase)
            @(quarter);
        #(fraction * QUARTER);
    endtask

    // Ring faults are placed in a quarter of the given index modulo 4, when the
    // I token sits on the given stage. A shift of 0 empties the ring, any other
    // adds a copy of its token that many stages ahead.
    logic [11:0] deposit;

    task automatic inject(string name, int ring, int shift, int phase, int stage);
        logic [11:0] ring_now;

        // a ring out of step never shows the token there, so give up after one revolution
        for (int tries = 0; tries <= 12; tries++) begin
            go_to(phase, 0.3);
            if (dut.lead_i[stage] === 1'b1)
                break;
        end
        if (dut.lead_i[stage] !== 1'b1) begin
            $display("%-56s finds no I token on stage %0d", name, stage);
            failures++;
            return;
        end
        case_start = quarter;
        watching = 1;

        ring_now = ring ? dut.lead_q : dut.lead_i;
        if (shift == 0)
            deposit = '0;
        else
            deposit = ring_now | (ring_now << shift) | (ring_now >> (12 - shift));
        if (ring) begin
            force dut.lead_q = deposit;
            #1 release dut.lead_q;
        end else begin
            force dut.lead_i = deposit;
            #1 release dut.lead_i;
        end
        finish_watch(name, 0);
    endtask

    // bound on the whole run, so a stuck bench stops with an error
    initial begin
        #(40000 * 4 * QUARTER);
        $fatal(1, "bench did not finish");
    end

    task automatic run_cases(string label);
        string name;

        // reset released at sixteen instants over one LO period
        for (int k = 0; k < 16; k++) begin
            go_to(k / 4, 0.3);
            rst_n = 1'b0;
            repeat (8) @(quarter);
            go_to(k / 4, 0.25 * (k % 4));
            rst_n = 1'b1;
            case_start = quarter;
            watching = 1;
            $sformat(name, "%s, reset release at %0d/16 T", label, k);
            finish_watch(name, 1);
        end

        // tokens lost or added
        inject({label, ", I token lost in I+"},         0, 0, 0, 3);
        inject({label, ", I token lost in Q+"},         0, 0, 1, 9);
        inject({label, ", I token lost at stage 11"},   0, 0, 0, 11);
        inject({label, ", I extra token, in step"},     0, 4, 0, 1);
        inject({label, ", I extra token, out of step"}, 0, 5, 0, 7);
        inject({label, ", I extra token, one behind"},  0, 11, 0, 5);
        inject({label, ", I extra token, one ahead"},   0, 1, 0, 9);
        inject({label, ", Q token lost"},               1, 0, 0, 7);
        inject({label, ", Q extra token, in step"},     1, 6, 0, 3);
        inject({label, ", Q extra token, out of step"}, 1, 3, 0, 11);
        inject({label, ", Q extra token, one behind"},  1, 11, 0, 9);
    endtask

    // skew sets: each phase 100 ps early and late alone, then two mixed
    real skew_sets[11][4] = '{
        '{0.0, 0.0, 0.0, 0.0},
        '{0.0, 100.0, 0.0, 0.0},
        '{0.0, -100.0, 0.0, 0.0},
        '{100.0, 0.0, 0.0, 0.0},
        '{-100.0, 0.0, 0.0, 0.0},
        '{0.0, 0.0, 100.0, 0.0},
        '{0.0, 0.0, -100.0, 0.0},
        '{0.0, 0.0, 0.0, 100.0},
        '{0.0, 0.0, 0.0, -100.0},
        '{100.0, -100.0, -100.0, 100.0},
        '{-100.0, 100.0, 100.0, -100.0}
    };

    initial begin
        string label;

        #100;
        rst_n = 1'b0;

        foreach (skew_sets[set]) begin
            // new delays take effect a few quarters on, with the LO running
            go_to(0, 0.5);
            for (int p = 0; p < 4; p++)
                skew[p] = skew_sets[set][p];
            repeat (8) @(quarter);
            $sformat(label, "skew %0.0f/%0.0f/%0.0f/%0.0f ps",
                     skew[0], skew[1], skew[2], skew[3]);
            run_cases(label);
        end

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
