`timescale 1ps / 1ps

module rio_sinc_model;

    localparam int MAX_NODES = 160;
    localparam int MAX_CONFIGS = 128;
    localparam int MAX_SWITCHES = 400;
    localparam int MAX_QUARTERS = 1200;
    localparam int MAX_DRIVEN = 16;
    localparam int MAX_TONES = 2;
    localparam int MAX_RECORDS = 2;
    localparam int MAX_SAMPLES = 64;
    localparam int MAX_UNITS = 1024;
    localparam int MAX_PAIRS = 256;
    localparam int MAX_SWEEP = 600;
    localparam int MAX_HELD = 4;
    localparam int MAX_KERNEL = 800;
    localparam int MAX_SEGMENTS = 4 * MAX_QUARTERS;
    localparam int MAX_LAG = 4;
    localparam real TIME_RESOLUTION = 1e-15;
    localparam int SCRATCH = MAX_NODES;
    localparam real PI = 3.14159265358979323846;

    // network
    int node_count;
    string node_name [MAX_NODES];
    real capacitance [MAX_NODES * MAX_NODES];
    real conductance [MAX_NODES * MAX_NODES];
    int switch_count;
    int switch_a [MAX_SWITCHES];
    int switch_b [MAX_SWITCHES];
    int switch_kind [MAX_SWITCHES];
    int switch_index [MAX_SWITCHES];
    real switch_conductance [MAX_SWITCHES];

    // delay from the RTL's edge to each phase's switches turning on and off, by path and phase
    real on_delay [2 * 21];
    real off_delay [2 * 21];

    // sources and tones
    int drive_held;
    int tone_count;
    real tone_frequency [MAX_TONES];
    real tone_re [MAX_TONES];
    real tone_im [MAX_TONES];
    real source_re [MAX_TONES * MAX_NODES];
    real source_im [MAX_TONES * MAX_NODES];
    int held_count;
    int held_node [MAX_HELD];
    int held_phase [MAX_HELD];
    real held_offset [MAX_HELD];
    real held_gain [MAX_HELD];
    real held_conductance [MAX_HELD];

    // run
    real quarter_time;
    int quarter_count;
    int reset_quarter;
    int record_count;
    int record_p [MAX_RECORDS];
    int record_n [MAX_RECORDS];
    int sample_count;
    int sample_quarter [MAX_SAMPLES];
    int backward_quarters;
    int tone_bin [MAX_TONES];
    int sweep_count;
    int sweep_node_p;
    int sweep_node_n;
    real sweep_frequency [MAX_SWEEP];
    real sweep_source [MAX_SWEEP * 4];
    int unit_count;
    int unit_pair [MAX_UNITS];
    real unit_value [MAX_UNITS];
    real unit_sigma [MAX_UNITS];
    int pair_count;
    int pair_a [MAX_PAIRS];
    int pair_b [MAX_PAIRS];
    int mc_samples;
    int mc_seed;
    string output_folder;

    // configurations, one for each set of closed switches
    logic [43:0] config_key [MAX_CONFIGS];
    int config_count;
    int quarter_config [MAX_QUARTERS];
    logic [20:0] rtl_i [MAX_QUARTERS];
    logic [20:0] rtl_q [MAX_QUARTERS];
    int segment_count;
    int segment_quarter [MAX_SEGMENTS];
    int segment_config [MAX_SEGMENTS];
    real segment_start [MAX_SEGMENTS];
    real segment_length [MAX_SEGMENTS];
    real emap [MAX_CONFIGS * MAX_NODES * MAX_NODES];
    real hmap [MAX_CONFIGS * MAX_NODES * MAX_NODES];
    int row_low [MAX_CONFIGS * MAX_NODES];
    int row_high [MAX_CONFIGS * MAX_NODES];
    int driven_count [MAX_CONFIGS];
    int driven_rep [MAX_CONFIGS * MAX_DRIVEN];
    int driven_of_node [MAX_CONFIGS * MAX_NODES];
    int driven_low [MAX_CONFIGS];
    int driven_high [MAX_CONFIGS];
    real mode_rate [MAX_CONFIGS * MAX_DRIVEN];
    real tinv [MAX_CONFIGS * MAX_DRIVEN * MAX_DRIVEN];
    real fmap [MAX_CONFIGS * MAX_DRIVEN * MAX_DRIVEN];
    real xmap [MAX_CONFIGS * MAX_NODES * MAX_DRIVEN];

    // scratch for the builders
    real scratch_a [SCRATCH * SCRATCH];
    real scratch_b [SCRATCH * SCRATCH];
    real scratch_c [SCRATCH * SCRATCH];
    real scratch_g [MAX_NODES * MAX_NODES];
    real small_a [MAX_DRIVEN][MAX_DRIVEN];
    real small_v [MAX_DRIVEN][MAX_DRIVEN];

    // state, and its history for the sensitivities
    real vr [MAX_NODES];
    real vi [MAX_NODES];
    real before_r [MAX_TONES * MAX_QUARTERS * MAX_NODES];
    real before_i [MAX_TONES * MAX_QUARTERS * MAX_NODES];
    real after_r [MAX_TONES * MAX_QUARTERS * MAX_NODES];
    real after_i [MAX_TONES * MAX_QUARTERS * MAX_NODES];
    real slope_a_r [MAX_TONES * MAX_QUARTERS * MAX_DRIVEN];
    real slope_a_i [MAX_TONES * MAX_QUARTERS * MAX_DRIVEN];
    real slope_b_r [MAX_TONES * MAX_QUARTERS * MAX_DRIVEN];
    real slope_b_i [MAX_TONES * MAX_QUARTERS * MAX_DRIVEN];
    real final_r [MAX_TONES * MAX_NODES];
    real final_i [MAX_TONES * MAX_NODES];
    real output_r [MAX_TONES * MAX_RECORDS * MAX_SAMPLES];
    real output_i [MAX_TONES * MAX_RECORDS * MAX_SAMPLES];
    int keep_history;

    // sequencer, as the RTL drives the channel
    logic clk2, rst_n, lo_half;
    logic [20:0] phase_i, phase_q;

    sequencer rings (
        .clk2(clk2),
        .rst_n(rst_n),
        .lo_half(lo_half),
        .phase_i(phase_i),
        .phase_q(phase_q)
    );

    `include "linear.svh"

    // parameter file
    task automatic read_parameters(input string path);
        int fd, code, a, b, k, n;
        string key, name;
        real value, x, y, s, z;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model: cannot open %s", path);
        node_count = 0;
        switch_count = 0;
        tone_count = 0;
        held_count = 0;
        record_count = 0;
        sample_count = 0;
        sweep_count = 0;
        unit_count = 0;
        pair_count = 0;
        drive_held = 0;
        backward_quarters = 0;
        mc_samples = 0;
        mc_seed = 1;
        quarter_time = 0.0;
        quarter_count = 0;
        reset_quarter = -1;
        output_folder = ".";
        for (int i = 0; i < 2 * 21; i++) begin
            on_delay[i] = 0.0;
            off_delay[i] = 0.0;
        end
        for (int i = 0; i < MAX_NODES * MAX_NODES; i++) begin
            capacitance[i] = 0.0;
            conductance[i] = 0.0;
        end
        for (int i = 0; i < MAX_TONES * MAX_NODES; i++) begin
            source_re[i] = 0.0;
            source_im[i] = 0.0;
        end
        forever begin
            code = $fscanf(fd, "%s", key);
            if (code != 1) break;
            if (key == "nodes") begin
                code = $fscanf(fd, "%d", node_count);
                need(code, 1, key);
            end else if (key == "node") begin
                code = $fscanf(fd, "%d %s", a, name);
                need(code, 2, key);
                node_name[a] = name;
            end else if (key == "capacitance") begin
                code = $fscanf(fd, "%d %d %g", a, b, value);
                need(code, 3, key);
                add_branch(a, b, value, 0);
            end else if (key == "conductance") begin
                code = $fscanf(fd, "%d %d %g", a, b, value);
                need(code, 3, key);
                add_branch(a, b, value, 1);
            end else if (key == "switch") begin
                code = $fscanf(fd, "%d %d %s %d", a, b, name, k);
                need(code, 4, key);
                switch_a[switch_count] = a;
                switch_b[switch_count] = b;
                switch_kind[switch_count] = (name == "lo") ? 0 : (name == "i") ? 1 : (name == "q") ? 2 : -1;
                if (switch_kind[switch_count] < 0) $fatal(1, "model: switch control %s", name);
                switch_index[switch_count] = k;
                switch_conductance[switch_count] = 0.0;
                switch_count++;
            end else if (key == "resistive_switch") begin
                code = $fscanf(fd, "%d %d %s %d %g", a, b, name, k, value);
                need(code, 5, key);
                if (name != "i" && name != "q") $fatal(1, "model: resistive switch control %s", name);
                if (!(value > 0.0)) $fatal(1, "model: resistive switch with conductance %g", value);
                switch_a[switch_count] = a;
                switch_b[switch_count] = b;
                switch_kind[switch_count] = (name == "i") ? 1 : 2;
                switch_index[switch_count] = k;
                switch_conductance[switch_count] = value;
                switch_count++;
            end else if (key == "delay") begin
                code = $fscanf(fd, "%s %d %g %g", name, k, x, y);
                need(code, 4, key);
                if ((name != "i" && name != "q") || k < 0 || k > 20) $fatal(1, "model: delay of %s %0d", name, k);
                if (!(x >= 0.0 && y >= 0.0)) $fatal(1, "model: negative delay of %s %0d", name, k);
                on_delay[(name == "q") * 21 + k] = x;
                off_delay[(name == "q") * 21 + k] = y;
            end else if (key == "drive") begin
                code = $fscanf(fd, "%s", name);
                need(code, 1, key);
                drive_held = (name == "held");
            end else if (key == "tone") begin
                code = $fscanf(fd, "%d %g %g %g", k, value, x, y);
                need(code, 4, key);
                tone_frequency[k] = value;
                tone_re[k] = x;
                tone_im[k] = y;
                if (k + 1 > tone_count) tone_count = k + 1;
            end else if (key == "source") begin
                code = $fscanf(fd, "%d %d %g %g", k, a, x, y);
                need(code, 4, key);
                source_re[k * MAX_NODES + a] = x;
                source_im[k * MAX_NODES + a] = y;
            end else if (key == "held") begin
                code = $fscanf(fd, "%d %d %g %g %g", a, k, value, x, y);
                need(code, 5, key);
                held_node[held_count] = a;
                held_phase[held_count] = k;
                held_offset[held_count] = value;
                held_gain[held_count] = x;
                held_conductance[held_count] = y;
                held_count++;
            end else if (key == "quarter_time") begin
                code = $fscanf(fd, "%g", quarter_time);
                need(code, 1, key);
            end
            else if (key == "quarters") begin
                code = $fscanf(fd, "%d", quarter_count);
                need(code, 1, key);
            end
            else if (key == "reset_quarter") begin
                code = $fscanf(fd, "%d", reset_quarter);
                need(code, 1, key);
            end
            else if (key == "record") begin
                code = $fscanf(fd, "%d %d %d", k, a, b);
                need(code, 3, key);
                record_p[k] = a;
                record_n[k] = b;
                if (k + 1 > record_count) record_count = k + 1;
            end else if (key == "sample") begin
                code = $fscanf(fd, "%d %d", k, a);
                need(code, 2, key);
                sample_quarter[k] = a;
                if (k + 1 > sample_count) sample_count = k + 1;
            end else if (key == "backward_quarters") begin
                code = $fscanf(fd, "%d", backward_quarters);
                need(code, 1, key);
            end
            else if (key == "bin") begin
                code = $fscanf(fd, "%d %d", k, a);
                need(code, 2, key);
                tone_bin[k] = a;
            end else if (key == "sweep_nodes") begin
                code = $fscanf(fd, "%d %d", sweep_node_p, sweep_node_n);
                need(code, 2, key);
            end
            else if (key == "sweep") begin
                code = $fscanf(fd, "%g %g %g %g %g", value, x, y, s, z);
                need(code, 5, key);
                sweep_frequency[sweep_count] = value;
                sweep_source[4 * sweep_count] = x;
                sweep_source[4 * sweep_count + 1] = y;
                sweep_source[4 * sweep_count + 2] = s;
                sweep_source[4 * sweep_count + 3] = z;
                sweep_count++;
            end else if (key == "unit") begin
                code = $fscanf(fd, "%d %d %g %g", a, b, value, x);
                need(code, 4, key);
                unit_pair[unit_count] = find_pair(a, b);
                unit_value[unit_count] = value;
                unit_sigma[unit_count] = x;
                unit_count++;
            end else if (key == "montecarlo") begin
                code = $fscanf(fd, "%d %d", mc_samples, mc_seed);
                need(code, 2, key);
            end
            else if (key == "output") begin
                code = $fscanf(fd, "%s", output_folder);
                need(code, 1, key);
            end
            else $fatal(1, "model: unknown parameter %s", key);
        end
        $fclose(fd);

        if (node_count < 2 || node_count > MAX_NODES) $fatal(1, "model: %0d nodes", node_count);
        if (quarter_count < 8 || quarter_count > MAX_QUARTERS) $fatal(1, "model: %0d quarters", quarter_count);
        if (!(quarter_time > 0.0)) $fatal(1, "model: no quarter_time");
        if (reset_quarter < 0) $fatal(1, "model: no reset_quarter");
        for (int i = 0; i < 2 * 21; i++)
            if (on_delay[i] >= MAX_LAG * quarter_time || off_delay[i] >= MAX_LAG * quarter_time)
                $fatal(1, "model: a phase delay is %0d quarters or more", MAX_LAG);
        if (tone_count < 1 || record_count < 1 || sample_count < 1) $fatal(1, "model: no tone, record or sample");
        for (int i = 0; i < node_count; i++)
            if (capacitance[i * MAX_NODES + i] <= 0.0) $fatal(1, "model: node %s has no capacitance", node_name[i]);
        n = 0;
        for (int i = 0; i < node_count; i++) if (conductance[i * MAX_NODES + i] != 0.0) n++;
        if (n == 0 || n > MAX_DRIVEN) $fatal(1, "model: %0d driven nodes", n);
    endtask

    task automatic need(input int code, input int count, input string key);
        if (code != count) $fatal(1, "model: parameter %s is incomplete", key);
    endtask

    // a branch between two nodes, or to ground when b is negative, added in Maxwell form
    task automatic add_branch(input int a, input int b, input real value, input int resistive);
        if (a < 0 || a >= MAX_NODES || b >= MAX_NODES || a == b) $fatal(1, "model: branch %0d %0d", a, b);
        if (resistive) begin
            conductance[a * MAX_NODES + a] += value;
            if (b >= 0) begin
                conductance[b * MAX_NODES + b] += value;
                conductance[a * MAX_NODES + b] -= value;
                conductance[b * MAX_NODES + a] -= value;
            end
        end else begin
            capacitance[a * MAX_NODES + a] += value;
            if (b >= 0) begin
                capacitance[b * MAX_NODES + b] += value;
                capacitance[a * MAX_NODES + b] -= value;
                capacitance[b * MAX_NODES + a] -= value;
            end
        end
    endtask

    function automatic int find_pair(input int a, input int b);
        for (int p = 0; p < pair_count; p++)
            if ((pair_a[p] == a && pair_b[p] == b) || (pair_a[p] == b && pair_b[p] == a)) return p;
        if (pair_count >= MAX_PAIRS) $fatal(1, "model: too many mismatch pairs");
        pair_a[pair_count] = a;
        pair_b[pair_count] = b;
        pair_count++;
        return pair_count - 1;
    endfunction

    // switch states of one quarter
    function automatic logic closed(input int s, input int lo_quarter, input logic [20:0] pi, input logic [20:0] pq);
        case (switch_kind[s])
            0: return switch_index[s] == lo_quarter;
            1: return pi[switch_index[s]];
            default: return pq[switch_index[s]];
        endcase
    endfunction

    int parent [MAX_NODES];

    function automatic int root(input int i);
        int r;
        r = i;
        while (parent[r] != r) r = parent[r];
        return r;
    endfunction

    // the network of one configuration: which nodes the switches join, what each event does to the
    // node voltages (charge shared), and how the sources charge it
    task automatic build_config(input int c, input int lo_quarter, input logic [20:0] pi, input logic [20:0] pq);
        int super_of [MAX_NODES];
        int grounded [MAX_NODES];
        int group [MAX_NODES];
        int local_of [MAX_NODES];
        int supers, groups, m, a, b, d, low, high, base, row;
        int members [MAX_NODES];
        real residual, sum;
        real kdd [MAX_DRIVEN][MAX_DRIVEN];
        real gh [MAX_DRIVEN][MAX_DRIVEN];
        real ghu [MAX_DRIVEN][MAX_DRIVEN];
        real rate;

        // super-nodes: nodes that closed switches join; a switch to vcm grounds its super-node.
        // A resistive switch joins nothing: it adds its conductance to those of the sources.
        for (int i = 0; i < node_count; i++) begin
            parent[i] = i;
            grounded[i] = 0;
        end
        for (int i = 0; i < node_count * MAX_NODES; i++) scratch_g[i] = conductance[i];
        for (int s = 0; s < switch_count; s++)
            if (closed(s, lo_quarter, pi, pq)) begin
                if (switch_conductance[s] > 0.0) begin
                    a = switch_a[s];
                    b = switch_b[s];
                    scratch_g[a * MAX_NODES + a] += switch_conductance[s];
                    if (b >= 0) begin
                        scratch_g[b * MAX_NODES + b] += switch_conductance[s];
                        scratch_g[a * MAX_NODES + b] -= switch_conductance[s];
                        scratch_g[b * MAX_NODES + a] -= switch_conductance[s];
                    end
                end else if (switch_b[s] < 0) grounded[switch_a[s]] = 1;
                else begin
                    a = root(switch_a[s]);
                    b = root(switch_b[s]);
                    if (a != b) parent[a] = b;
                end
            end
        for (int i = 0; i < node_count; i++)
            if (grounded[i]) grounded[root(i)] = 1;
        supers = 0;
        for (int i = 0; i < node_count; i++) super_of[i] = -1;
        for (int i = 0; i < node_count; i++)
            if (root(i) == i && !grounded[i]) super_of[i] = supers++;
        for (int i = 0; i < node_count; i++) super_of[i] = super_of[root(i)];

        // groups: super-nodes that capacitors couple, each solved on its own
        for (int i = 0; i < node_count; i++)
            for (int j = i + 1; j < node_count; j++)
                if (capacitance[i * MAX_NODES + j] != 0.0 && super_of[i] >= 0 && super_of[j] >= 0) begin
                    a = root(i);
                    b = root(j);
                    if (a != b) parent[a] = b;
                end
        groups = 0;
        for (int i = 0; i < node_count; i++) local_of[i] = -1;
        for (int i = 0; i < node_count; i++) begin
            group[i] = -1;
            if (super_of[i] >= 0) begin
                a = root(i);
                if (local_of[a] < 0) local_of[a] = groups++;
                group[i] = local_of[a];
            end
        end

        base = c * MAX_NODES * MAX_NODES;
        for (int i = 0; i < node_count; i++) begin
            row_low[c * MAX_NODES + i] = 0;
            row_high[c * MAX_NODES + i] = 0;
            for (int j = 0; j < node_count; j++) begin
                hmap[base + i * MAX_NODES + j] = 0.0;
                emap[base + i * MAX_NODES + j] = 0.0;
            end
        end

        // elastance of each group: the inverse of its super-nodes' capacitance matrix
        for (int g = 0; g < groups; g++) begin
            m = 0;
            for (int s = 0; s < supers; s++) members[s] = -1;
            for (int i = 0; i < node_count; i++)
                if (group[i] == g && members[super_of[i]] < 0) members[super_of[i]] = m++;
            for (int x = 0; x < m; x++)
                for (int y = 0; y < m; y++) scratch_a[x * SCRATCH + y] = 0.0;
            low = node_count;
            high = 0;
            for (int i = 0; i < node_count; i++)
                if (group[i] == g)
                    for (int j = 0; j < node_count; j++)
                        if (capacitance[i * MAX_NODES + j] != 0.0) begin
                            if (group[j] == g)
                                scratch_a[members[super_of[i]] * SCRATCH + members[super_of[j]]] += capacitance[i * MAX_NODES + j];
                            if (j < low) low = j;
                            if (j + 1 > high) high = j + 1;
                        end
            invert(m, residual);
            if (residual > 1e-8) $fatal(1, "model: capacitance matrix inverse is off by %g", residual);
            for (int i = 0; i < node_count; i++)
                if (group[i] == g) begin
                    row_low[c * MAX_NODES + i] = low;
                    row_high[c * MAX_NODES + i] = high;
                    for (int j = 0; j < node_count; j++)
                        if (group[j] == g)
                            hmap[base + i * MAX_NODES + j] = scratch_b[members[super_of[i]] * SCRATCH + members[super_of[j]]];
                end
            // charge sharing: v+ = H C v-, each node's charge before the event kept by its super-node;
            // the rows of one super-node are equal, so each is formed once from the summed rows of C
            for (int x = 0; x < m; x++)
                for (int j = low; j < high; j++) scratch_c[x * SCRATCH + j] = 0.0;
            for (int k = 0; k < node_count; k++)
                if (group[k] == g) begin
                    row = members[super_of[k]] * SCRATCH;
                    for (int j = low; j < high; j++) scratch_c[row + j] += capacitance[k * MAX_NODES + j];
                end
            for (int x = 0; x < m; x++)
                for (int j = low; j < high; j++) begin
                    sum = 0.0;
                    for (int y = 0; y < m; y++) sum += scratch_b[x * SCRATCH + y] * scratch_c[y * SCRATCH + j];
                    scratch_a[x * SCRATCH + j] = sum;
                end
            for (int i = 0; i < node_count; i++)
                if (group[i] == g) begin
                    row = members[super_of[i]] * SCRATCH;
                    for (int j = low; j < high; j++) emap[base + i * MAX_NODES + j] = scratch_a[row + j];
                end
        end

        // driven super-nodes: those holding a node with a source or a closed resistive switch on it;
        // a resistive switch into a grounded super-node is a conductance to ground
        d = 0;
        for (int i = 0; i < node_count; i++) driven_of_node[c * MAX_NODES + i] = -1;
        for (int i = 0; i < node_count; i++)
            if (scratch_g[i * MAX_NODES + i] != 0.0) begin
                if (super_of[i] < 0 && conductance[i * MAX_NODES + i] != 0.0)
                    $fatal(1, "model: driven node %s is grounded", node_name[i]);
                if (super_of[i] < 0) continue;
                a = -1;
                for (int k = 0; k < d; k++) if (super_of[driven_rep[c * MAX_DRIVEN + k]] == super_of[i]) a = k;
                if (a < 0) begin
                    if (d >= MAX_DRIVEN) $fatal(1, "model: more than %0d driven super-nodes", MAX_DRIVEN);
                    a = d++;
                    driven_rep[c * MAX_DRIVEN + a] = i;
                end
                driven_of_node[c * MAX_NODES + i] = a;
            end
        driven_count[c] = d;
        driven_low[c] = node_count;
        driven_high[c] = 0;
        for (int x = 0; x < d; x++) begin
            a = c * MAX_NODES + driven_rep[c * MAX_DRIVEN + x];
            if (row_low[a] < driven_low[c]) driven_low[c] = row_low[a];
            if (row_high[a] > driven_high[c]) driven_high[c] = row_high[a];
        end

        // K_DD and G_D, then G^(1/2) from the eigenvectors of G_D
        for (int x = 0; x < d; x++)
            for (int y = 0; y < d; y++) begin
                kdd[x][y] = hmap[base + (driven_rep[c * MAX_DRIVEN + x]) * MAX_NODES + driven_rep[c * MAX_DRIVEN + y]];
                small_a[x][y] = 0.0;
            end
        for (int i = 0; i < node_count; i++)
            if (driven_of_node[c * MAX_NODES + i] >= 0)
                for (int j = 0; j < node_count; j++)
                    if (driven_of_node[c * MAX_NODES + j] >= 0)
                        small_a[driven_of_node[c * MAX_NODES + i]][driven_of_node[c * MAX_NODES + j]] += scratch_g[i * MAX_NODES + j];
        symmetric_eigen(d);
        for (int x = 0; x < d; x++)
            if (!(small_a[x][x] > 0.0)) $fatal(1, "model: source conductance is not positive definite");
        for (int x = 0; x < d; x++)
            for (int y = 0; y < d; y++) begin
                sum = 0.0;
                for (int k = 0; k < d; k++) sum += small_v[x][k] * $sqrt(small_a[k][k]) * small_v[y][k];
                gh[x][y] = sum;
            end

        // modes of du/dt = -K G u + K s: W = G^(1/2) K G^(1/2) = U diag(rate) U^T
        for (int x = 0; x < d; x++)
            for (int y = 0; y < d; y++) begin
                sum = 0.0;
                for (int k = 0; k < d; k++)
                    for (int l = 0; l < d; l++) sum += gh[x][k] * kdd[k][l] * gh[l][y];
                small_a[x][y] = sum;
            end
        symmetric_eigen(d);
        for (int m2 = 0; m2 < d; m2++) begin
            rate = small_a[m2][m2];
            if (!(rate > 0.0)) $fatal(1, "model: a source mode does not decay");
            mode_rate[c * MAX_DRIVEN + m2] = rate;
            for (int y = 0; y < d; y++) begin
                sum = 0.0;
                for (int k = 0; k < d; k++) sum += small_v[k][m2] * gh[k][y];
                tinv[(c * MAX_DRIVEN + m2) * MAX_DRIVEN + y] = sum;
            end
        end
        for (int m2 = 0; m2 < d; m2++)
            for (int y = 0; y < d; y++) begin
                sum = 0.0;
                for (int k = 0; k < d; k++) sum += tinv[(c * MAX_DRIVEN + m2) * MAX_DRIVEN + k] * kdd[k][y];
                fmap[(c * MAX_DRIVEN + m2) * MAX_DRIVEN + y] = sum;
            end
        for (int x = 0; x < d; x++)
            for (int m2 = 0; m2 < d; m2++) begin
                sum = 0.0;
                for (int k = 0; k < d; k++) sum += gh[x][k] * small_v[k][m2];
                ghu[x][m2] = sum;
            end
        // X = P K_(:,D) G^(1/2) U / rate: node voltages per unit change of each mode
        for (int i = 0; i < node_count; i++)
            for (int m2 = 0; m2 < MAX_DRIVEN; m2++) begin
                sum = 0.0;
                if (m2 < d)
                    for (int x = 0; x < d; x++)
                        sum += hmap[base + i * MAX_NODES + driven_rep[c * MAX_DRIVEN + x]] * ghu[x][m2];
                xmap[(c * MAX_NODES + i) * MAX_DRIVEN + m2] = (m2 < d) ? sum / mode_rate[c * MAX_DRIVEN + m2] : 0.0;
            end
    endtask

    // the switch configuration of every segment: the sequencer RTL is clocked as the LO clocks it,
    // and each phase's switches follow its edges by their own on and off delays, so a quarter is
    // split wherever a delayed edge falls inside it
    task automatic schedule();
        int lo_quarter, count, k, line, found;
        logic [20:0] now_i, now_q;
        logic old_value, new_value;
        real offset, start, next;
        real event_offset [2 * 21 * (MAX_LAG + 1)];
        int event_line [2 * 21 * (MAX_LAG + 1)];
        logic event_value [2 * 21 * (MAX_LAG + 1)];
        config_count = 0;
        segment_count = 0;
        rst_n = 0;
        clk2 = 0;
        lo_half = 0;
        #10;
        for (int q = 0; q < quarter_count; q++) begin
            lo_quarter = q % 4;
            clk2 = (lo_quarter % 2 == 0);
            if (lo_quarter == 0) lo_half = 1;
            if (lo_quarter == 2) lo_half = 0;
            #10;
            if (q == reset_quarter) rst_n = 1;
            #10;
            rtl_i[q] = phase_i;
            rtl_q[q] = phase_q;
        end

        now_i = rtl_i[0];
        now_q = rtl_q[0];
        for (int q = 0; q < quarter_count; q++) begin
            lo_quarter = q % 4;

            // delayed edges that fall in this quarter
            count = 0;
            for (int lag = 0; lag <= MAX_LAG; lag++)
                if (q - lag >= 1)
                    for (line = 0; line < 42; line++) begin
                        old_value = (line < 21) ? rtl_i[q - lag - 1][line] : rtl_q[q - lag - 1][line - 21];
                        new_value = (line < 21) ? rtl_i[q - lag][line] : rtl_q[q - lag][line - 21];
                        offset = (new_value ? on_delay[line] : off_delay[line]) - lag * quarter_time;
                        if (old_value != new_value && offset > -0.5 * TIME_RESOLUTION
                                && offset < quarter_time - 0.5 * TIME_RESOLUTION) begin
                            k = count++;
                            while (k > 0 && event_offset[k - 1] > offset) begin
                                event_offset[k] = event_offset[k - 1];
                                event_line[k] = event_line[k - 1];
                                event_value[k] = event_value[k - 1];
                                k--;
                            end
                            event_offset[k] = (offset < TIME_RESOLUTION) ? 0.0 : offset;
                            event_line[k] = line;
                            event_value[k] = new_value;
                        end
                    end

            // one segment from each edge to the next
            start = 0.0;
            k = 0;
            forever begin
                while (k < count && event_offset[k] <= start + TIME_RESOLUTION) begin
                    if (event_line[k] < 21) now_i[event_line[k]] = event_value[k];
                    else now_q[event_line[k] - 21] = event_value[k];
                    k++;
                end
                next = (k < count) ? event_offset[k] : quarter_time;
                find_config(lo_quarter, now_i, now_q, found);
                if (start == 0.0) quarter_config[q] = found;
                if (segment_count >= MAX_SEGMENTS) $fatal(1, "model: more than %0d segments", MAX_SEGMENTS);
                segment_quarter[segment_count] = q;
                segment_config[segment_count] = found;
                segment_start[segment_count] = q * quarter_time + start;
                segment_length[segment_count] = next - start;
                segment_count++;
                if (k >= count) break;
                start = next;
            end
        end
    endtask

    task automatic find_config(input int lo_quarter, input logic [20:0] pi, input logic [20:0] pq, output int found);
        logic [43:0] key;
        key = {lo_quarter[1:0], pi, pq};
        found = -1;
        for (int c = 0; c < config_count; c++) if (config_key[c] == key) found = c;
        if (found < 0) begin
            if (config_count >= MAX_CONFIGS) $fatal(1, "model: more than %0d switch configurations", MAX_CONFIGS);
            found = config_count++;
            config_key[found] = key;
            build_config(found, lo_quarter, pi, pq);
        end
    endtask

    // one tone through every segment, from rest
    task automatic run_tone(input int tone);
        int q, c, base, d, low, high, index, phase, last;
        real sr, si, wr, wi, rate, decay, omega, pr, pi_, er, ei, denominator, time0, ur, ui, held_time, length;
        real eta_r [MAX_DRIVEN];
        real eta_i [MAX_DRIVEN];
        real drive_r [MAX_DRIVEN];
        real drive_i [MAX_DRIVEN];
        real new_r [MAX_NODES];
        real new_i [MAX_NODES];
        omega = 2.0 * PI * tone_frequency[tone];
        for (int i = 0; i < node_count; i++) begin
            vr[i] = 0.0;
            vi[i] = 0.0;
        end
        for (int s = 0; s < segment_count; s++) begin
            q = segment_quarter[s];
            c = segment_config[s];
            length = segment_length[s];
            base = c * MAX_NODES * MAX_NODES;
            if (keep_history)
                for (int i = 0; i < node_count; i++) begin
                    before_r[(tone * MAX_QUARTERS + q) * MAX_NODES + i] = vr[i];
                    before_i[(tone * MAX_QUARTERS + q) * MAX_NODES + i] = vi[i];
                end

            // charge shared as the switches now connect the nodes
            for (int i = 0; i < node_count; i++) begin
                sr = 0.0;
                si = 0.0;
                for (int j = row_low[c * MAX_NODES + i]; j < row_high[c * MAX_NODES + i]; j++) begin
                    sr += emap[base + i * MAX_NODES + j] * vr[j];
                    si += emap[base + i * MAX_NODES + j] * vi[j];
                end
                new_r[i] = sr;
                new_i[i] = si;
            end
            for (int i = 0; i < node_count; i++) begin
                vr[i] = new_r[i];
                vi[i] = new_i[i];
            end
            if (keep_history)
                for (int i = 0; i < node_count; i++) begin
                    after_r[(tone * MAX_QUARTERS + q) * MAX_NODES + i] = vr[i];
                    after_i[(tone * MAX_QUARTERS + q) * MAX_NODES + i] = vi[i];
                end

            // source currents into each driven super-node
            d = driven_count[c];
            for (int a = 0; a < d; a++) begin
                drive_r[a] = 0.0;
                drive_i[a] = 0.0;
            end
            time0 = segment_start[s];
            if (!drive_held) begin
                for (int i = 0; i < node_count; i++)
                    if (driven_of_node[c * MAX_NODES + i] >= 0) begin
                        index = driven_of_node[c * MAX_NODES + i];
                        pr = source_re[tone * MAX_NODES + i];
                        pi_ = source_im[tone * MAX_NODES + i];
                        drive_r[index] += tone_re[tone] * pr - tone_im[tone] * pi_;
                        drive_i[index] += tone_re[tone] * pi_ + tone_im[tone] * pr;
                    end
            end else
                for (int h = 0; h < held_count; h++) begin
                    // the sample taken offset LO periods after the last update, held since
                    phase = held_phase[h];
                    last = q - ((q - phase) % 4 + 4) % 4;
                    held_time = last * quarter_time + held_offset[h] * 4.0 * quarter_time;
                    er = $cos(omega * held_time);
                    ei = $sin(omega * held_time);
                    index = driven_of_node[c * MAX_NODES + held_node[h]];
                    ur = held_gain[h] * held_conductance[h] * (tone_re[tone] * er - tone_im[tone] * ei);
                    ui = held_gain[h] * held_conductance[h] * (tone_re[tone] * ei + tone_im[tone] * er);
                    drive_r[index] += ur;
                    drive_i[index] += ui;
                end

            // each mode decays toward what the sources drive it to, exactly over the segment
            for (int m = 0; m < d; m++) begin
                rate = mode_rate[c * MAX_DRIVEN + m];
                decay = $exp(-rate * length);
                er = 0.0;
                ei = 0.0;
                for (int a = 0; a < d; a++) begin
                    er += tinv[(c * MAX_DRIVEN + m) * MAX_DRIVEN + a] * vr[driven_rep[c * MAX_DRIVEN + a]];
                    ei += tinv[(c * MAX_DRIVEN + m) * MAX_DRIVEN + a] * vi[driven_rep[c * MAX_DRIVEN + a]];
                end
                sr = 0.0;
                si = 0.0;
                for (int a = 0; a < d; a++) begin
                    sr += fmap[(c * MAX_DRIVEN + m) * MAX_DRIVEN + a] * drive_r[a];
                    si += fmap[(c * MAX_DRIVEN + m) * MAX_DRIVEN + a] * drive_i[a];
                end
                if (!drive_held) begin
                    // psi = (exp(j w T) - exp(-rate T)) / (rate + j w), then times exp(j w t0)
                    denominator = rate * rate + omega * omega;
                    pr = $cos(omega * length) - decay;
                    pi_ = $sin(omega * length);
                    wr = (pr * rate + pi_ * omega) / denominator;
                    wi = (pi_ * rate - pr * omega) / denominator;
                    ur = wr * $cos(omega * time0) - wi * $sin(omega * time0);
                    ui = wr * $sin(omega * time0) + wi * $cos(omega * time0);
                    wr = sr * ur - si * ui;
                    wi = sr * ui + si * ur;
                end else begin
                    wr = sr * (1.0 - decay) / rate;
                    wi = si * (1.0 - decay) / rate;
                end
                eta_r[m] = (decay - 1.0) * er + wr;
                eta_i[m] = (decay - 1.0) * ei + wi;
                if (keep_history && !drive_held) begin
                    // the mode's rate of change over the quarter, A exp(-rate t) + B exp(j w t), for the
                    // sensitivities: g = f exp(j w t0), A = -rate eta0 + g rate / (rate + j w), B = g j w / (rate + j w)
                    ur = sr * $cos(omega * time0) - si * $sin(omega * time0);
                    ui = sr * $sin(omega * time0) + si * $cos(omega * time0);
                    denominator = rate * rate + omega * omega;
                    pr = (ur * rate + ui * omega) / denominator;
                    pi_ = (ui * rate - ur * omega) / denominator;
                    index = (tone * MAX_QUARTERS + q) * MAX_DRIVEN + m;
                    slope_a_r[index] = -rate * er + rate * pr;
                    slope_a_i[index] = -rate * ei + rate * pi_;
                    slope_b_r[index] = -omega * pi_;
                    slope_b_i[index] = omega * pr;
                end
            end
            low = driven_low[c];
            high = driven_high[c];
            for (int i = low; i < high; i++)
                for (int m = 0; m < d; m++) begin
                    vr[i] += xmap[(c * MAX_NODES + i) * MAX_DRIVEN + m] * eta_r[m];
                    vi[i] += xmap[(c * MAX_NODES + i) * MAX_DRIVEN + m] * eta_i[m];
                end

            // held output at the end of the quarter, sampled as the channel bench samples it
            for (int n = 0; n < sample_count; n++)
                if (sample_quarter[n] == q && (s + 1 == segment_count || segment_quarter[s + 1] != q))
                    for (int r = 0; r < record_count; r++) begin
                        output_r[(tone * MAX_RECORDS + r) * MAX_SAMPLES + n] = vr[record_p[r]] - vr[record_n[r]];
                        output_i[(tone * MAX_RECORDS + r) * MAX_SAMPLES + n] = vi[record_p[r]] - vi[record_n[r]];
                    end
        end
        for (int i = 0; i < node_count; i++) begin
            final_r[tone * MAX_NODES + i] = vr[i];
            final_i[tone * MAX_NODES + i] = vi[i];
        end
    endtask

    task automatic write_records();
        int fd;
        fd = $fopen({output_folder, "/records.txt"}, "w");
        $fwrite(fd, "tone record sample quarter real imag\n");
        for (int t = 0; t < tone_count; t++)
            for (int r = 0; r < record_count; r++)
                for (int n = 0; n < sample_count; n++)
                    $fwrite(fd, "%0d %0d %0d %0d %.12e %.12e\n", t, r, n, sample_quarter[n],
                            output_r[(t * MAX_RECORDS + r) * MAX_SAMPLES + n],
                            output_i[(t * MAX_RECORDS + r) * MAX_SAMPLES + n]);
        $fclose(fd);
    endtask

    `include "sensitivity.svh"

    string parameter_path;

    initial begin
        if (!$value$plusargs("parameters=%s", parameter_path)) $fatal(1, "model: no +parameters=FILE");
        read_parameters(parameter_path);
        keep_history = (unit_count > 0 || sweep_count > 0);
        schedule();
        $display("model: %0d nodes, %0d switches, %0d configurations over %0d quarters in %0d segments",
                 node_count, switch_count, config_count, quarter_count, segment_count);
        if (keep_history && segment_count != quarter_count)
            $fatal(1, "model: the sweep and the Monte Carlo take whole quarters, and the phase delays split them");
        for (int t = 0; t < tone_count; t++) run_tone(t);
        write_records();
        if (keep_history) begin
            sensitivities();
            write_sensitivities();
            if (sweep_count > 0) write_sweep();
            if (mc_samples > 0) monte_carlo();
        end
        $display("model: done");
        $finish;
    end

endmodule
