// steady-state response of the record to small capacitor changes and to any input frequency:
// a covector runs back from one held output through the transpose of every charge sharing and
// drive. A capacitor that is off by dC draws dC times its voltage step, and the output moves by
// that charge times the covector's elastance at the capacitor.

localparam int SLOTS = 3;

real pair_sens_r [MAX_RECORDS * MAX_TONES * SLOTS * MAX_PAIRS];
real pair_sens_i [MAX_RECORDS * MAX_TONES * SLOTS * MAX_PAIRS];
int kernel_length [MAX_RECORDS * SLOTS];
int kernel_quarter [MAX_RECORDS * SLOTS * MAX_KERNEL];
real kernel_kappa [MAX_RECORDS * SLOTS * MAX_KERNEL * MAX_DRIVEN];
int cap_low [MAX_NODES];
real kappa [MAX_DRIVEN];
int cap_high [MAX_NODES];

function automatic int sens_at(input int record, input int tone, input int slot, input int p);
    return ((record * MAX_TONES + tone) * SLOTS + slot) * MAX_PAIRS + p;
endfunction

function automatic int kernel_at(input int record, input int slot, input int step);
    return (record * SLOTS + slot) * MAX_KERNEL + step;
endfunction

// node voltage of tone t at the end of quarter q
function automatic real end_r(input int t, input int q, input int i);
    return (q + 1 < quarter_count) ? before_r[(t * MAX_QUARTERS + q + 1) * MAX_NODES + i] : final_r[t * MAX_NODES + i];
endfunction

function automatic real end_i(input int t, input int q, input int i);
    return (q + 1 < quarter_count) ? before_i[(t * MAX_QUARTERS + q + 1) * MAX_NODES + i] : final_i[t * MAX_NODES + i];
endfunction

// the step of the drive taken at the end of its quarter misses what the source conductance does with
// the charge that a changed capacitor draws earlier in the quarter. Its rate follows the modes,
// A exp(-rate t) + B exp(j w t); the charge drawn at t relaxes through the modes by exp(-rate (T - t)) - 1.
task automatic drive_correction(input int record, input int slot, input int q, input int c);
    real w [MAX_DRIVEN];
    real xi [MAX_DRIVEN];
    real lm, ln, em, en, tq, omega, ir, ii, e1, e2, pr, pi_, dr, di, br, bi, ar, ai, denominator, weight;
    int d, a, b, rep, index;
    d = driven_count[c];
    tq = quarter_time;
    for (int p = 0; p < pair_count; p++) begin
        a = pair_a[p];
        b = pair_b[p];
        for (int m = 0; m < d; m++) begin
            weight = 0.0;
            for (int x = 0; x < d; x++) begin
                rep = driven_rep[c * MAX_DRIVEN + x];
                weight += tinv[(c * MAX_DRIVEN + m) * MAX_DRIVEN + x] *
                          (hmap[c * MAX_NODES * MAX_NODES + rep * MAX_NODES + a] -
                           ((b >= 0) ? hmap[c * MAX_NODES * MAX_NODES + rep * MAX_NODES + b] : 0.0));
            end
            w[m] = kappa[m] * weight;
            xi[m] = xmap[(c * MAX_NODES + a) * MAX_DRIVEN + m] - ((b >= 0) ? xmap[(c * MAX_NODES + b) * MAX_DRIVEN + m] : 0.0);
        end
        for (int t = 0; t < tone_count; t++) begin
            omega = 2.0 * PI * tone_frequency[t];
            dr = 0.0;
            di = 0.0;
            for (int m = 0; m < d; m++) begin
                lm = mode_rate[c * MAX_DRIVEN + m];
                em = $exp(-lm * tq);
                // psi_m - (exp(j w T) - 1) / (j w)
                denominator = lm * lm + omega * omega;
                ar = $cos(omega * tq) - em;
                ai = $sin(omega * tq);
                br = (ar * lm + ai * omega) / denominator - $sin(omega * tq) / omega;
                bi = (ai * lm - ar * omega) / denominator + ($cos(omega * tq) - 1.0) / omega;
                for (int n = 0; n < d; n++) begin
                    ln = mode_rate[c * MAX_DRIVEN + n];
                    en = $exp(-ln * tq);
                    e1 = (abs(lm - ln) > 1e-9 * lm) ? (en - em) / (lm - ln) : tq * em;
                    e2 = e1 - (1.0 - en) / ln;
                    index = (t * MAX_QUARTERS + q) * MAX_DRIVEN + n;
                    ir = slope_a_r[index] * e2 + slope_b_r[index] * br - slope_b_i[index] * bi;
                    ii = slope_a_i[index] * e2 + slope_b_r[index] * bi + slope_b_i[index] * br;
                    dr += w[m] * xi[n] * ir;
                    di += w[m] * xi[n] * ii;
                end
            end
            pair_sens_r[sens_at(record, t, slot, p)] -= dr;
            pair_sens_i[sens_at(record, t, slot, p)] -= di;
        end
    end
endtask

task automatic backward(input int record, input int slot, input int sample);
    real lambda [MAX_NODES];
    real mu [MAX_NODES];
    real z [MAX_DRIVEN];
    real sum, weight, dr, di;
    int c, base, q, d, a, b, rep, start;
    start = sample_quarter[sample];
    for (int i = 0; i < node_count; i++) lambda[i] = 0.0;
    lambda[record_p[record]] += 1.0;
    lambda[record_n[record]] -= 1.0;
    for (int t = 0; t < tone_count; t++)
        for (int p = 0; p < pair_count; p++) begin
            pair_sens_r[sens_at(record, t, slot, p)] = 0.0;
            pair_sens_i[sens_at(record, t, slot, p)] = 0.0;
        end
    if (start - backward_quarters < 0) $fatal(1, "model: the record starts too early to run %0d quarters back", backward_quarters);
    kernel_length[record * SLOTS + slot] = backward_quarters;

    for (int step = 0; step < backward_quarters; step++) begin
        q = start - step;
        c = quarter_config[q];
        base = c * MAX_NODES * MAX_NODES;
        d = driven_count[c];

        // elastance seen by the covector at the end of the quarter
        for (int i = 0; i < node_count; i++) begin
            sum = 0.0;
            for (int j = row_low[c * MAX_NODES + i]; j < row_high[c * MAX_NODES + i]; j++)
                sum += hmap[base + i * MAX_NODES + j] * lambda[j];
            mu[i] = sum;
        end
        for (int p = 0; p < pair_count; p++) begin
            a = pair_a[p];
            b = pair_b[p];
            weight = mu[a] - ((b >= 0) ? mu[b] : 0.0);
            for (int t = 0; t < tone_count; t++) begin
                dr = after_r[(t * MAX_QUARTERS + q) * MAX_NODES + a] - end_r(t, q, a);
                di = after_i[(t * MAX_QUARTERS + q) * MAX_NODES + a] - end_i(t, q, a);
                if (b >= 0) begin
                    dr -= after_r[(t * MAX_QUARTERS + q) * MAX_NODES + b] - end_r(t, q, b);
                    di -= after_i[(t * MAX_QUARTERS + q) * MAX_NODES + b] - end_i(t, q, b);
                end
                pair_sens_r[sens_at(record, t, slot, p)] += weight * dr;
                pair_sens_i[sens_at(record, t, slot, p)] += weight * di;
            end
        end

        // back through the drive; kappa is the output's weight on each mode's forced change
        for (int m = 0; m < d; m++) begin
            sum = 0.0;
            for (int i = driven_low[c]; i < driven_high[c]; i++) sum += xmap[(c * MAX_NODES + i) * MAX_DRIVEN + m] * lambda[i];
            kappa[m] = sum;
            kernel_kappa[kernel_at(record, slot, step) * MAX_DRIVEN + m] = sum;
        end
        kernel_quarter[kernel_at(record, slot, step)] = q;
        drive_correction(record, slot, q, c);
        for (int x = 0; x < d; x++) begin
            sum = 0.0;
            for (int m = 0; m < d; m++)
                sum += tinv[(c * MAX_DRIVEN + m) * MAX_DRIVEN + x] * ($exp(-mode_rate[c * MAX_DRIVEN + m] * quarter_time) - 1.0) * kappa[m];
            z[x] = sum;
        end
        for (int x = 0; x < d; x++) begin
            rep = driven_rep[c * MAX_DRIVEN + x];
            lambda[rep] += z[x];
            for (int i = row_low[c * MAX_NODES + rep]; i < row_high[c * MAX_NODES + rep]; i++)
                mu[i] += hmap[base + i * MAX_NODES + rep] * z[x];
        end

        // the charge-sharing event at the start of the quarter
        for (int p = 0; p < pair_count; p++) begin
            a = pair_a[p];
            b = pair_b[p];
            weight = mu[a] - ((b >= 0) ? mu[b] : 0.0);
            for (int t = 0; t < tone_count; t++) begin
                dr = before_r[(t * MAX_QUARTERS + q) * MAX_NODES + a] - after_r[(t * MAX_QUARTERS + q) * MAX_NODES + a];
                di = before_i[(t * MAX_QUARTERS + q) * MAX_NODES + a] - after_i[(t * MAX_QUARTERS + q) * MAX_NODES + a];
                if (b >= 0) begin
                    dr -= before_r[(t * MAX_QUARTERS + q) * MAX_NODES + b] - after_r[(t * MAX_QUARTERS + q) * MAX_NODES + b];
                    di -= before_i[(t * MAX_QUARTERS + q) * MAX_NODES + b] - after_i[(t * MAX_QUARTERS + q) * MAX_NODES + b];
                end
                pair_sens_r[sens_at(record, t, slot, p)] += weight * dr;
                pair_sens_i[sens_at(record, t, slot, p)] += weight * di;
            end
        end
        for (int i = 0; i < node_count; i++) begin
            sum = 0.0;
            for (int j = cap_low[i]; j < cap_high[i]; j++) sum += capacitance[i * MAX_NODES + j] * mu[j];
            lambda[i] = sum;
        end
    end
endtask

// the output of one slot's sample in steady state for a source at frequency f, from its kernel
task automatic kernel_response(input int record, input int slot, input real frequency, input real pr, input real pi_,
                               input real nr, input real ni, input int node_p, input int node_n,
                               output real yr, output real yi);
    real omega, rate, decay, denominator, ar, ai, wr, wi, sr, si, time0, er, ei, fr, fi;
    real drive_r [MAX_DRIVEN];
    real drive_i [MAX_DRIVEN];
    int q, c, d, index;
    omega = 2.0 * PI * frequency;
    yr = 0.0;
    yi = 0.0;
    for (int step = 0; step < kernel_length[record * SLOTS + slot]; step++) begin
        q = kernel_quarter[kernel_at(record, slot, step)];
        c = quarter_config[q];
        d = driven_count[c];
        for (int a = 0; a < d; a++) begin
            drive_r[a] = 0.0;
            drive_i[a] = 0.0;
        end
        index = driven_of_node[c * MAX_NODES + node_p];
        drive_r[index] += pr;
        drive_i[index] += pi_;
        index = driven_of_node[c * MAX_NODES + node_n];
        drive_r[index] += nr;
        drive_i[index] += ni;
        time0 = q * quarter_time;
        er = $cos(omega * time0);
        ei = $sin(omega * time0);
        for (int m = 0; m < d; m++) begin
            rate = mode_rate[c * MAX_DRIVEN + m];
            decay = $exp(-rate * quarter_time);
            denominator = rate * rate + omega * omega;
            ar = $cos(omega * quarter_time) - decay;
            ai = $sin(omega * quarter_time);
            wr = (ar * rate + ai * omega) / denominator;
            wi = (ai * rate - ar * omega) / denominator;
            sr = 0.0;
            si = 0.0;
            for (int a = 0; a < d; a++) begin
                sr += fmap[(c * MAX_DRIVEN + m) * MAX_DRIVEN + a] * drive_r[a];
                si += fmap[(c * MAX_DRIVEN + m) * MAX_DRIVEN + a] * drive_i[a];
            end
            fr = sr * wr - si * wi;
            fi = sr * wi + si * wr;
            ar = fr * er - fi * ei;
            ai = fr * ei + fi * er;
            yr += kernel_kappa[kernel_at(record, slot, step) * MAX_DRIVEN + m] * ar;
            yi += kernel_kappa[kernel_at(record, slot, step) * MAX_DRIVEN + m] * ai;
        end
    end
endtask

// weight of one slot's sample in the record's bin, for a tone on the 3.39 MHz grid:
// (2/N) sum over the record's samples of that slot of exp(-j 2 pi bin n / N) exp(j w (t_n - t_slot))
int slot_sample [SLOTS];

task automatic slot_weight(input int tone, input int slot, input int bin, output real wr, output real wi);
    real omega, angle, t_slot, t_n;
    omega = 2.0 * PI * tone_frequency[tone];
    t_slot = (sample_quarter[slot_sample[slot]] + 1) * quarter_time;
    wr = 0.0;
    wi = 0.0;
    for (int n = 0; n < sample_count; n++)
        if ((n - slot_sample[slot]) % SLOTS == 0) begin
            t_n = (sample_quarter[n] + 1) * quarter_time;
            angle = -2.0 * PI * bin * n / sample_count + omega * (t_n - t_slot);
            wr += 2.0 / sample_count * $cos(angle);
            wi += 2.0 / sample_count * $sin(angle);
        end
endtask

// one bin of a tone's record, (2/N) sum of y exp(-j 2 pi bin n / N)
task automatic record_bin(input int tone, input int record, input int bin, output real xr, output real xi);
    real angle, yr, yi;
    xr = 0.0;
    xi = 0.0;
    for (int n = 0; n < sample_count; n++) begin
        angle = -2.0 * PI * bin * n / sample_count;
        yr = output_r[(tone * MAX_RECORDS + record) * MAX_SAMPLES + n];
        yi = output_i[(tone * MAX_RECORDS + record) * MAX_SAMPLES + n];
        xr += 2.0 / sample_count * (yr * $cos(angle) - yi * $sin(angle));
        xi += 2.0 / sample_count * (yr * $sin(angle) + yi * $cos(angle));
    end
endtask

// the wanted and alias bins of the real record and their mirrors: a real output's bin m is
// the sum over the tones of (Y[m] + conj(Y[N - m])) / 2
localparam int BINS = 4;

real bin_r [MAX_RECORDS * MAX_TONES * BINS];
real bin_i [MAX_RECORDS * MAX_TONES * BINS];
real bin_sens_r [MAX_RECORDS * MAX_TONES * BINS * MAX_PAIRS];
real bin_sens_i [MAX_RECORDS * MAX_TONES * BINS * MAX_PAIRS];

function automatic int bin_number(input int j);
    return (j % 2 == 0) ? tone_bin[j / 2] : sample_count - tone_bin[j / 2];
endfunction

task automatic sensitivities();
    real wr, wi, sr, si, yr, yi, xr, xi, error, size;
    for (int i = 0; i < node_count; i++) begin
        cap_low[i] = node_count;
        cap_high[i] = 0;
        for (int j = 0; j < node_count; j++)
            if (capacitance[i * MAX_NODES + j] != 0.0) begin
                if (j < cap_low[i]) cap_low[i] = j;
                if (j + 1 > cap_high[i]) cap_high[i] = j + 1;
            end
    end
    if (backward_quarters < 1 || backward_quarters > MAX_KERNEL) $fatal(1, "model: backward_quarters %0d", backward_quarters);
    for (int slot = 0; slot < SLOTS; slot++) slot_sample[slot] = sample_count - SLOTS + slot;

    for (int r = 0; r < record_count; r++)
        for (int slot = 0; slot < SLOTS; slot++) begin
            backward(r, slot, slot_sample[slot]);

            // self-check: the kernel rebuilds each tone's held output at that sample
            for (int t = 0; t < tone_count; t++) begin
                sr = tone_re[t] * source_re[t * MAX_NODES + sweep_node_p] - tone_im[t] * source_im[t * MAX_NODES + sweep_node_p];
                si = tone_re[t] * source_im[t * MAX_NODES + sweep_node_p] + tone_im[t] * source_re[t * MAX_NODES + sweep_node_p];
                xr = tone_re[t] * source_re[t * MAX_NODES + sweep_node_n] - tone_im[t] * source_im[t * MAX_NODES + sweep_node_n];
                xi = tone_re[t] * source_im[t * MAX_NODES + sweep_node_n] + tone_im[t] * source_re[t * MAX_NODES + sweep_node_n];
                kernel_response(r, slot, tone_frequency[t], sr, si, xr, xi, sweep_node_p, sweep_node_n, yr, yi);
                wr = output_r[(t * MAX_RECORDS + r) * MAX_SAMPLES + slot_sample[slot]];
                wi = output_i[(t * MAX_RECORDS + r) * MAX_SAMPLES + slot_sample[slot]];
                size = $sqrt(wr * wr + wi * wi);
                error = $sqrt((yr - wr) * (yr - wr) + (yi - wi) * (yi - wi));
                if (!(error <= 1e-4 * size)) $fatal(1, "model: kernel of record %0d slot %0d misses tone %0d by %g of %g",
                                                    r, slot, t, error, size);
            end
        end

    // the bins and their sensitivity to every capacitor pair
    for (int r = 0; r < record_count; r++)
        for (int t = 0; t < tone_count; t++)
            for (int j = 0; j < BINS; j++) begin
                record_bin(t, r, bin_number(j), xr, xi);
                bin_r[(r * MAX_TONES + t) * BINS + j] = xr;
                bin_i[(r * MAX_TONES + t) * BINS + j] = xi;
                for (int p = 0; p < pair_count; p++) begin
                    bin_sens_r[((r * MAX_TONES + t) * BINS + j) * MAX_PAIRS + p] = 0.0;
                    bin_sens_i[((r * MAX_TONES + t) * BINS + j) * MAX_PAIRS + p] = 0.0;
                end
                for (int slot = 0; slot < SLOTS; slot++) begin
                    slot_weight(t, slot, bin_number(j), wr, wi);
                    for (int p = 0; p < pair_count; p++) begin
                        sr = pair_sens_r[sens_at(r, t, slot, p)];
                        si = pair_sens_i[sens_at(r, t, slot, p)];
                        bin_sens_r[((r * MAX_TONES + t) * BINS + j) * MAX_PAIRS + p] += wr * sr - wi * si;
                        bin_sens_i[((r * MAX_TONES + t) * BINS + j) * MAX_PAIRS + p] += wr * si + wi * sr;
                    end
                end
            end
endtask

task automatic write_sensitivities();
    int fd, index;
    fd = $fopen({output_folder, "/sensitivity.txt"}, "w");
    $fwrite(fd, "record tone bin pair a b real imag\n");
    for (int r = 0; r < record_count; r++)
        for (int t = 0; t < tone_count; t++)
            for (int j = 0; j < BINS; j++) begin
                index = (r * MAX_TONES + t) * BINS + j;
                $fwrite(fd, "%0d %0d %0d -1 -1 -1 %.12e %.12e\n", r, t, bin_number(j), bin_r[index], bin_i[index]);
                for (int p = 0; p < pair_count; p++)
                    $fwrite(fd, "%0d %0d %0d %0d %0d %0d %.12e %.12e\n", r, t, bin_number(j), p, pair_a[p], pair_b[p],
                            bin_sens_r[index * MAX_PAIRS + p], bin_sens_i[index * MAX_PAIRS + p]);
            end
    $fclose(fd);
endtask

task automatic write_sweep();
    int fd;
    real yr, yi, hr, hi, omega, angle, t_slot;
    fd = $fopen({output_folder, "/sweep.txt"}, "w");
    $fwrite(fd, "frequency");
    for (int r = 0; r < record_count; r++) $fwrite(fd, " real%0d imag%0d", r, r);
    $fwrite(fd, "\n");
    for (int k = 0; k < sweep_count; k++) begin
        omega = 2.0 * PI * sweep_frequency[k];
        $fwrite(fd, "%.10e", sweep_frequency[k]);
        for (int r = 0; r < record_count; r++) begin
            hr = 0.0;
            hi = 0.0;
            for (int slot = 0; slot < SLOTS; slot++) begin
                kernel_response(r, slot, sweep_frequency[k], sweep_source[4 * k], sweep_source[4 * k + 1],
                                sweep_source[4 * k + 2], sweep_source[4 * k + 3], sweep_node_p, sweep_node_n, yr, yi);
                t_slot = (sample_quarter[slot_sample[slot]] + 1) * quarter_time;
                angle = -omega * t_slot;
                hr += (yr * $cos(angle) - yi * $sin(angle)) / SLOTS;
                hi += (yr * $sin(angle) + yi * $cos(angle)) / SLOTS;
            end
            $fwrite(fd, " %.10e %.10e", hr, hi);
        end
        $fwrite(fd, "\n");
    end
    $fclose(fd);
endtask

// fixed-seed Monte Carlo: every unit drawn from the kit's mismatch, the record's bins moved by
// their sensitivities; each sample's rejection is the worse of the paths, as the bench takes it
int mc_state;
int spare_ready;
real spare;

function automatic real uniform();
    int bits;
    bits = $random(mc_state);
    return ((bits & 32'h7fffffff) + 0.5) / 2147483648.0;
endfunction

function automatic real gauss();
    real u, v, radius;
    if (spare_ready) begin
        spare_ready = 0;
        return spare;
    end
    u = uniform();
    v = uniform();
    radius = $sqrt(-2.0 * $ln(u));
    spare = radius * $sin(2.0 * PI * v);
    spare_ready = 1;
    return radius * $cos(2.0 * PI * v);
endfunction

real delta [MAX_PAIRS];

// one bin of the real record (j = 0 the wanted bin, 2 the alias bin) with the pairs off by delta
task automatic real_bin(input int r, input int j, output real xr, output real xi);
    real yr, yi;
    int index;
    xr = 0.0;
    xi = 0.0;
    for (int t = 0; t < tone_count; t++)
        for (int mirror = 0; mirror < 2; mirror++) begin
            index = (r * MAX_TONES + t) * BINS + j + mirror;
            yr = bin_r[index];
            yi = bin_i[index];
            for (int p = 0; p < pair_count; p++) begin
                yr += bin_sens_r[index * MAX_PAIRS + p] * delta[p];
                yi += bin_sens_i[index * MAX_PAIRS + p] * delta[p];
            end
            xr += 0.5 * yr;
            xi += (mirror == 0) ? 0.5 * yi : -0.5 * yi;
        end
endtask


task automatic monte_carlo();
    int fd;
    real xr, xi, wanted, alias_, rejection, worst, sample_worst;
    mc_state = mc_seed;
    spare_ready = 0;
    worst = 1e9;
    fd = $fopen({output_folder, "/montecarlo.txt"}, "w");
    $fwrite(fd, "sample");
    for (int r = 0; r < record_count; r++) $fwrite(fd, " rejection%0d", r);
    $fwrite(fd, "\n");
    for (int s = -1; s < mc_samples; s++) begin
        // sample -1 is the nominal network
        for (int p = 0; p < pair_count; p++) delta[p] = 0.0;
        if (s >= 0)
            for (int u = 0; u < unit_count; u++) delta[unit_pair[u]] += unit_value[u] * unit_sigma[u] * gauss();
        $fwrite(fd, "%0d", s);
        sample_worst = 1e9;
        for (int r = 0; r < record_count; r++) begin
            real_bin(r, 0, xr, xi);
            wanted = $sqrt(xr * xr + xi * xi);
            real_bin(r, 2, xr, xi);
            alias_ = $sqrt(xr * xr + xi * xi);
            rejection = 20.0 * $log10(wanted / alias_);
            $fwrite(fd, " %.6f", rejection);
            if (rejection < sample_worst) sample_worst = rejection;
        end
        $fwrite(fd, "\n");
        if (s >= 0 && sample_worst < worst) worst = sample_worst;
    end
    $fclose(fd);
    $display("model: Monte Carlo of %0d samples, worst rejection %.3f dB", mc_samples, worst);
endtask
