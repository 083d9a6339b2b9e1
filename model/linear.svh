// small dense linear algebra on flat real arrays, row-major, for the model's networks

// inverse of the n x n matrix in scratch_a, into scratch_b, by Gauss-Jordan with partial pivoting
task automatic invert(input int n, output real residual);
    real pivot, factor, scale, sum, worst;
    int best;
    for (int i = 0; i < n; i++)
        for (int j = 0; j < n; j++) begin
            scratch_c[i * SCRATCH + j] = scratch_a[i * SCRATCH + j];
            scratch_b[i * SCRATCH + j] = (i == j) ? 1.0 : 0.0;
        end

    for (int column = 0; column < n; column++) begin
        best = column;
        for (int row = column + 1; row < n; row++)
            if (abs(scratch_c[row * SCRATCH + column]) > abs(scratch_c[best * SCRATCH + column])) best = row;
        if (best != column)
            for (int j = 0; j < n; j++) begin
                factor = scratch_c[column * SCRATCH + j];
                scratch_c[column * SCRATCH + j] = scratch_c[best * SCRATCH + j];
                scratch_c[best * SCRATCH + j] = factor;
                factor = scratch_b[column * SCRATCH + j];
                scratch_b[column * SCRATCH + j] = scratch_b[best * SCRATCH + j];
                scratch_b[best * SCRATCH + j] = factor;
            end
        pivot = scratch_c[column * SCRATCH + column];
        if (pivot == 0.0) $fatal(1, "model: singular capacitance matrix");
        scale = 1.0 / pivot;
        for (int j = 0; j < n; j++) begin
            scratch_c[column * SCRATCH + j] *= scale;
            scratch_b[column * SCRATCH + j] *= scale;
        end
        for (int row = 0; row < n; row++)
            if (row != column && scratch_c[row * SCRATCH + column] != 0.0) begin
                factor = scratch_c[row * SCRATCH + column];
                for (int j = column; j < n; j++) scratch_c[row * SCRATCH + j] -= factor * scratch_c[column * SCRATCH + j];
                for (int j = 0; j < n; j++) scratch_b[row * SCRATCH + j] -= factor * scratch_b[column * SCRATCH + j];
            end
    end

    // residual of A times the inverse against the identity, on the first column
    worst = 0.0;
    for (int i = 0; i < n; i++) begin
        sum = 0.0;
        for (int k = 0; k < n; k++) sum += scratch_a[i * SCRATCH + k] * scratch_b[k * SCRATCH];
        if (abs(sum - ((i == 0) ? 1.0 : 0.0)) > worst) worst = abs(sum - ((i == 0) ? 1.0 : 0.0));
    end
    residual = worst;
endtask

// eigenvalues and vectors of the symmetric n x n matrix in small_a (n at most MAX_DRIVEN), by cyclic Jacobi:
// small_a ends diagonal, small_v holds the vectors as columns
task automatic symmetric_eigen(input int n);
    real off, theta, t, c, s, apq, app, aqq, x, y;
    for (int i = 0; i < n; i++)
        for (int j = 0; j < n; j++) small_v[i][j] = (i == j) ? 1.0 : 0.0;
    for (int sweep = 0; sweep < 60; sweep++) begin
        off = 0.0;
        for (int p = 0; p < n; p++)
            for (int q = p + 1; q < n; q++) off += small_a[p][q] * small_a[p][q];
        if (off <= 1e-60 * (small_a[0][0] * small_a[0][0] + 1e-300)) break;
        for (int p = 0; p < n; p++)
            for (int q = p + 1; q < n; q++) begin
                apq = small_a[p][q];
                if (apq != 0.0) begin
                    app = small_a[p][p];
                    aqq = small_a[q][q];
                    theta = (aqq - app) / (2.0 * apq);
                    t = ((theta >= 0.0) ? 1.0 : -1.0) / (abs(theta) + $sqrt(theta * theta + 1.0));
                    c = 1.0 / $sqrt(t * t + 1.0);
                    s = t * c;
                    for (int k = 0; k < n; k++) begin
                        x = small_a[k][p];
                        y = small_a[k][q];
                        small_a[k][p] = c * x - s * y;
                        small_a[k][q] = s * x + c * y;
                    end
                    for (int k = 0; k < n; k++) begin
                        x = small_a[p][k];
                        y = small_a[q][k];
                        small_a[p][k] = c * x - s * y;
                        small_a[q][k] = s * x + c * y;
                    end
                    for (int k = 0; k < n; k++) begin
                        x = small_v[k][p];
                        y = small_v[k][q];
                        small_v[k][p] = c * x - s * y;
                        small_v[k][q] = s * x + c * y;
                    end
                end
            end
    end
endtask

function automatic real abs(input real x);
    return (x < 0.0) ? -x : x;
endfunction
