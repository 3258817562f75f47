`timescale 1ns/1ps

// Hold SNM statistics and the retention tail of a 32 kb array, after the canary
// dissertation, Sections 2.3, 2.4 and 3.2: both lobes of each cell's butterfly,
// mean and sigma of a lobe at each supply, the fit of equation 3.2, and the
// supply at which a cell fails with the probability that gives 99% array yield.
module rudlow_retention;

  localparam int MAX_POINTS = 401;
  localparam int MAX_CELLS = 1000;
  localparam int MAX_SUPPLIES = 32;
  localparam int GRID = 400;
  localparam real SQRT2 = 1.4142135623730951;
  localparam int ARRAY_BITS = 32768;
  localparam real ARRAY_YIELD = 0.99;

  // a fit supply may have at most this share of lobes at or below zero, and the
  // tail must lie within REACH of the nearest fit supply
  localparam real CLIPPED_SHARE = 0.01;
  localparam real REACH = 0.1;

  // transfer curves of one cell: left gives q against qb, right gives qb against q
  real sweep [0:MAX_POINTS-1];
  real left [0:MAX_POINTS-1];
  real right [0:MAX_POINTS-1];
  int  points;

  // one raw file as read, sweep first
  real samples [0:2*MAX_CELLS][0:MAX_POINTS-1];

  // lobe statistics at each supply
  real supply_volts [0:MAX_SUPPLIES-1];
  real lobe_mean [0:MAX_SUPPLIES-1];
  real lobe_sigma [0:MAX_SUPPLIES-1];
  int  lobe_count [0:MAX_SUPPLIES-1];
  int  lobe_clipped [0:MAX_SUPPLIES-1];
  int  supplies = 0;

  // equation 3.2 about the middle supply
  real v0, mu0, a_fit, b_fit, sigma0, c_fit;

  // supplies searched for the tail; fit() narrows them to the reach of its supplies
  real reach_low = 0.05;
  real reach_high = 1.2;

  // every routine sets this on bad input; callers stop on it
  string fault = "";

  function automatic real erfc(input real x);
    // Chebyshev fit, fractional error below 1.2e-7 for every x
    real z, t, r;
    z = x < 0.0 ? -x : x;
    t = 1.0 / (1.0 + 0.5 * z);
    r = t * $exp(-z * z - 1.26551223 + t * (1.00002368 + t * (0.37409196 + t * (0.09678418 +
        t * (-0.18628806 + t * (0.27886807 + t * (-1.13520398 + t * (1.48851587 +
        t * (-0.82215223 + t * 0.17087277)))))))));
    return x >= 0.0 ? r : 2.0 - r;
  endfunction

  // equation 2.5 with zero noise margin: either lobe at or below zero fails the cell
  function automatic real cell_failure(input real mean, input real sigma);
    real e;
    e = erfc(mean / (SQRT2 * sigma));
    return e - e * e / 4.0;
  endfunction

  // both curves in Seevinck's rotated frame, each ordered by rising u
  real u_a [0:MAX_POINTS-1];
  real v_a [0:MAX_POINTS-1];
  real u_b [0:MAX_POINTS-1];
  real v_b [0:MAX_POINTS-1];

  task automatic rotate;
    for (int i = 0; i < points; i++) begin
      u_a[i] = (sweep[i] - right[i]) / SQRT2;
      v_a[i] = (sweep[i] + right[i]) / SQRT2;
      u_b[points-1-i] = (left[i] - sweep[i]) / SQRT2;
      v_b[points-1-i] = (left[i] + sweep[i]) / SQRT2;
    end
  endtask

  // v at u on a rotated curve, walking on from the last segment used
  task automatic along(input real u, input bit curve_a, inout int segment, output real v);
    real u_lo, u_hi, v_lo, v_hi;
    for (; segment < points - 1; segment++) begin
      u_lo = curve_a ? u_a[segment] : u_b[segment];
      u_hi = curve_a ? u_a[segment+1] : u_b[segment+1];
      v_lo = curve_a ? v_a[segment] : v_b[segment];
      v_hi = curve_a ? v_a[segment+1] : v_b[segment+1];
      if ((u - u_lo) * (u - u_hi) <= 0.0 && u_lo != u_hi) begin
        v = v_lo + (v_hi - v_lo) * (u - u_lo) / (u_hi - u_lo);
        return;
      end
    end
    fault = $sformatf("u = %g lies outside a transfer curve", u);
    v = 0.0;
  endtask

  // the largest square in a lobe has its diagonal at constant u
  real gap [1:GRID-1];

  function automatic real largest(input int first, input int last, input real sign);
    real best;
    best = 0.0;
    for (int k = first; k <= last; k++)
      if (sign * gap[k] > best) best = sign * gap[k];
    return best / SQRT2;
  endfunction

  // A bistable cell's curves cross at its metastable point, where the gap turns from positive
  // (upper-left eye) to negative (lower-right eye); its stable points may lie beyond the shared
  // range of u. With no such crossing the cell keeps one state at most: the eye on the near side
  // of its one stable point survives and the other lobe is clipped at zero. Beyond a stable point
  // the curves part again, so taking the largest gap over the whole range would count that
  // sliver as a lobe.
  task automatic lobes(output real upper_left, output real lower_right);
    real u_min_a, u_max_a, u_min_b, u_max_b, u_lo, u_hi, u, on_a, on_b;
    int segment_a, segment_b, metastable, stable;
    upper_left = -1.0e9;
    lower_right = -1.0e9;
    if (points < 3) begin
      fault = $sformatf("a transfer curve has %0d points", points);
      return;
    end
    rotate();
    u_min_a = 1.0e9;
    u_max_a = -1.0e9;
    u_min_b = 1.0e9;
    u_max_b = -1.0e9;
    for (int i = 0; i < points; i++) begin
      if (u_a[i] < u_min_a) u_min_a = u_a[i];
      if (u_a[i] > u_max_a) u_max_a = u_a[i];
      if (u_b[i] < u_min_b) u_min_b = u_b[i];
      if (u_b[i] > u_max_b) u_max_b = u_b[i];
    end
    u_lo = u_min_a > u_min_b ? u_min_a : u_min_b;
    u_hi = u_max_a < u_max_b ? u_max_a : u_max_b;
    if (u_hi <= u_lo) begin
      fault = "the two transfer curves share no range of u";
      return;
    end

    // gap between the curves across the shared range
    segment_a = 0;
    segment_b = 0;
    for (int k = 1; k < GRID; k++) begin
      u = u_lo + (u_hi - u_lo) * k / GRID;
      along(u, 1'b1, segment_a, on_a);
      along(u, 1'b0, segment_b, on_b);
      if (fault != "") return;
      gap[k] = on_a - on_b;
    end

    // crossings nearest the middle
    metastable = 0;
    stable = 0;
    for (int k = 2; k < GRID; k++) begin
      if (gap[k-1] > 0.0 && gap[k] <= 0.0 && (metastable == 0 || (k - GRID / 2) ** 2 < (metastable - GRID / 2) ** 2))
        metastable = k;
      if (gap[k-1] <= 0.0 && gap[k] > 0.0 && (stable == 0 || (k - GRID / 2) ** 2 < (stable - GRID / 2) ** 2))
        stable = k;
    end

    if (metastable != 0) begin
      upper_left = largest(1, metastable - 1, 1.0);
      lower_right = largest(metastable, GRID - 1, -1.0);
    end else if (stable > GRID / 2 || (stable == 0 && gap[1] <= 0.0)) begin
      upper_left = 0.0;
      lower_right = largest(1, stable == 0 ? GRID - 1 : stable - 1, -1.0);
    end else begin
      upper_left = largest(stable == 0 ? 1 : stable, GRID - 1, 1.0);
      lower_right = 0.0;
    end
  endtask

  // lobe sums over the files read for the next supply
  real lobe_sum = 0.0;
  real lobe_square = 0.0;
  int  cells_read = 0;
  int  clipped_read = 0;

  // ngspice ascii raw file of a dc sweep: the sweep, then v(qN) and v(qbN) for N cells
  task automatic read_cells(input string path);
    int fd, count, variables, file_points, index, cells, number, found;
    string line, name, kind;
    int column_left [0:MAX_CELLS-1];
    int column_right [0:MAX_CELLS-1];
    real upper_left, lower_right, value, sum, square;
    int clipped;

    fd = $fopen(path, "r");
    if (fd == 0) begin
      fault = {"cannot open ", path};
      return;
    end
    variables = 0;
    file_points = 0;
    while (!$feof(fd)) begin
      count = $fgets(line, fd);
      if (count == 0) break;
      if ($sscanf(line, "No. Variables: %d", found) == 1) variables = found;
      if ($sscanf(line, "No. Points: %d", found) == 1) file_points = found;
      if (line.substr(0, 6) == "Values:") break;
      if (line.substr(0, 9) == "Variables:") begin
        if (variables < 3 || variables % 2 != 1 || variables > 2 * MAX_CELLS + 1) begin
          fault = $sformatf("%s: %0d variables, not a sweep and pairs of nodes", path, variables);
          $fclose(fd);
          return;
        end
        cells = (variables - 1) / 2;
        for (int c = 0; c < cells; c++) begin
          column_left[c] = -1;
          column_right[c] = -1;
        end
        for (int v = 0; v < variables; v++) begin
          count = $fscanf(fd, "%d %s %s\n", index, name, kind);
          if (count != 3 || index != v) begin
            fault = $sformatf("%s: variable line %0d is garbled", path, v);
            $fclose(fd);
            return;
          end
          if (v == 0) continue;
          if (name.substr(0, 1) == "v(") name = name.substr(2, name.len() - 2);
          if ($sscanf(name, "qb%d", number) == 1 && name.substr(0, 1) == "qb" && number < cells)
            column_right[number] = v;
          else if ($sscanf(name, "q%d", number) == 1 && number < cells)
            column_left[number] = v;
          else begin
            fault = $sformatf("%s: unexpected vector %s", path, name);
            $fclose(fd);
            return;
          end
        end
      end
    end
    if (variables == 0 || file_points < 3 || file_points > MAX_POINTS || $feof(fd)) begin
      fault = $sformatf("%s: no header, or %0d points", path, file_points);
      $fclose(fd);
      return;
    end
    for (int c = 0; c < cells; c++)
      if (column_left[c] < 0 || column_right[c] < 0) begin
        fault = $sformatf("%s: cell %0d lacks a node", path, c);
        $fclose(fd);
        return;
      end

    for (int p = 0; p < file_points; p++) begin
      count = $fscanf(fd, "%d", index);
      if (count != 1 || index != p) begin
        fault = $sformatf("%s: point %0d is garbled", path, p);
        $fclose(fd);
        return;
      end
      for (int v = 0; v < variables; v++) begin
        count = $fscanf(fd, "%f", value);
        if (count != 1) begin
          fault = $sformatf("%s: value %0d of point %0d is garbled", path, v, p);
          $fclose(fd);
          return;
        end
        samples[v][p] = value;
      end
    end
    $fclose(fd);

    sum = 0.0;
    square = 0.0;
    clipped = 0;
    points = file_points;
    for (int c = 0; c < cells; c++) begin
      for (int p = 0; p < points; p++) begin
        sweep[p] = samples[0][p];
        left[p] = samples[column_left[c]][p];
        right[p] = samples[column_right[c]][p];
      end
      lobes(upper_left, lower_right);
      if (fault != "") return;
      sum += upper_left + lower_right;
      square += upper_left * upper_left + lower_right * lower_right;
      clipped += (upper_left <= 0.0) + (lower_right <= 0.0);
    end
    lobe_sum += sum;
    lobe_square += square;
    clipped_read += clipped;
    cells_read += cells;
  endtask

  // statistics of every cell read since the last supply
  task automatic end_supply(input real volts);
    int lobes_read;
    lobes_read = 2 * cells_read;
    if (supplies >= MAX_SUPPLIES)
      fault = $sformatf("more than %0d supplies", MAX_SUPPLIES);
    else if (cells_read < 2)
      fault = $sformatf("%0d cells read at %.3f V", cells_read, volts);
    else begin
      supply_volts[supplies] = volts;
      lobe_mean[supplies] = lobe_sum / lobes_read;
      lobe_sigma[supplies] = $sqrt((lobe_square - lobe_sum * lobe_sum / lobes_read) / (lobes_read - 1));
      lobe_count[supplies] = lobes_read;
      lobe_clipped[supplies] = clipped_read;
      supplies++;
    end
    lobe_sum = 0.0;
    lobe_square = 0.0;
    cells_read = 0;
    clipped_read = 0;
  endtask

  task automatic read_supply(input string path, input real volts);
    read_cells(path);
    if (fault == "") end_supply(volts);
  endtask

  function automatic real clipped_share(input int j);
    return lobe_count[j] > 0 ? real'(lobe_clipped[j]) / lobe_count[j] : 1.0;
  endfunction

  // equation 3.2: mean quadratic and sigma linear in supply, about the middle supply
  task automatic fit;
    real x1, x2, y1, y2, det, sx, sy, sxx, sxy;
    if (supplies != 3) begin
      fault = $sformatf("the fit needs three supplies, and has %0d", supplies);
      return;
    end
    // a clipped lobe hides how far below zero it lies, so its supply would bend the fit
    for (int j = 0; j < 3; j++)
      if (lobe_count[j] <= 0 || clipped_share(j) > CLIPPED_SHARE) begin
        fault = $sformatf("%0d of %0d lobes are clipped at zero at %.3f V, over the fit's %.0f%%",
                          lobe_clipped[j], lobe_count[j], supply_volts[j], CLIPPED_SHARE * 100.0);
        return;
      end
    if (supply_volts[0] >= supply_volts[1] || supply_volts[1] >= supply_volts[2]) begin
      fault = "the fit's supplies must rise";
      return;
    end
    v0 = supply_volts[1];
    mu0 = lobe_mean[1];
    x1 = supply_volts[0] - v0;
    x2 = supply_volts[2] - v0;
    y1 = lobe_mean[0] - mu0;
    y2 = lobe_mean[2] - mu0;
    // mu - mu0 = a (v^2 - v0^2) + b (v - v0) = (v - v0) (a (v + v0) + b)
    det = x1 * x2 * ((supply_volts[2] + v0) - (supply_volts[0] + v0));
    if (x1 == 0.0 || x2 == 0.0 || det == 0.0) begin
      fault = "the three supplies must differ";
      return;
    end
    a_fit = (y2 / x2 - y1 / x1) / ((supply_volts[2] + v0) - (supply_volts[0] + v0));
    b_fit = y1 / x1 - a_fit * (supply_volts[0] + v0);
    sx = 0.0; sy = 0.0; sxx = 0.0; sxy = 0.0;
    for (int j = 0; j < 3; j++) begin
      sx += supply_volts[j] - v0;
      sy += lobe_sigma[j];
      sxx += (supply_volts[j] - v0) * (supply_volts[j] - v0);
      sxy += (supply_volts[j] - v0) * lobe_sigma[j];
    end
    c_fit = (3.0 * sxy - sx * sy) / (3.0 * sxx - sx * sx);
    sigma0 = (sy - c_fit * sx) / 3.0;
    reach_low = supply_volts[0] - REACH;
    reach_high = supply_volts[2] + REACH;
  endtask

  function automatic real mean_at(input real v);
    return mu0 + a_fit * (v * v - v0 * v0) + b_fit * (v - v0);
  endfunction

  function automatic real sigma_at(input real v);
    return sigma0 + c_fit * (v - v0);
  endfunction

  function automatic real slope;
    return 2.0 * a_fit * v0 + b_fit;
  endfunction

  // cell failure probability for 99% yield of the whole array with no error allowed
  function automatic real allowed_failure;
    real x;
    x = $ln(ARRAY_YIELD) / ARRAY_BITS;
    return -(x + x * x / 2.0 + x * x * x / 6.0);
  endfunction

  // mean over sigma of a lobe at which a cell fails as often as the array allows
  function automatic real tail_ratio;
    real low, high, middle;
    low = 0.0;
    high = 20.0;
    for (int step = 0; step < 100; step++) begin
      middle = (low + high) / 2.0;
      if (cell_failure(middle, 1.0) > allowed_failure()) low = middle;
      else high = middle;
    end
    return high;
  endfunction

  function automatic bit holds(input real v);
    return mean_at(v) > 0.0 && cell_failure(mean_at(v), sigma_at(v)) <= allowed_failure();
  endfunction

  // bisection on supply; the failure probability falls as the supply rises
  task automatic tail(output real volts);
    real low, high, middle;
    low = reach_low;
    high = reach_high;
    volts = 0.0;
    if (sigma_at(low) <= 0.0 || sigma_at(high) <= 0.0) begin
      fault = $sformatf("the fitted sigma falls to zero between %.3f and %.3f V", low, high);
      return;
    end
    if (!holds(high)) begin
      fault = $sformatf("the tail lies above %.3f V, out of the fit's reach", high);
      return;
    end
    if (holds(low)) begin
      fault = $sformatf("the tail lies below %.3f V, out of the fit's reach", low);
      return;
    end
    for (int step = 0; step < 60; step++) begin
      middle = (low + high) / 2.0;
      if (holds(middle))
        high = middle;
      else
        low = middle;
    end
    volts = high;
  endtask

endmodule
