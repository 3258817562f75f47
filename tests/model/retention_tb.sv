`timescale 1ns/1ps

// known answers for the retention model
module retention_tb;

  rudlow_retention retention ();

  int passed = 0;
  int failed = 0;

  task automatic expect_near(input string what, input real got, input real want, input real tolerance);
    if (got - want <= tolerance && want - got <= tolerance) begin
      passed++;
      $display("pass: %s = %g", what, got);
    end else begin
      failed++;
      $display("FAIL: %s = %g, expected %g within %g", what, got, want, tolerance);
    end
  endtask

  task automatic expect_fault(input string what);
    if (retention.fault != "") begin
      passed++;
      $display("pass: %s fails (%s)", what, retention.fault);
    end else begin
      failed++;
      $display("FAIL: %s was accepted", what);
    end
    retention.fault = "";
  endtask

  // logistic inverters on a 0.4 V supply; expected lobes come from a direct search for the
  // largest square between the curves, with no rotation, in double precision
  task automatic butterfly(input real right_threshold, input real left_threshold, output real upper_left, output real lower_right);
    retention.points = 201;
    for (int i = 0; i < retention.points; i++) begin
      retention.sweep[i] = 0.4 * i / 200.0;
      retention.right[i] = 0.4 / (1.0 + $exp((retention.sweep[i] - right_threshold) / 0.001));
      retention.left[i] = 0.4 / (1.0 + $exp((retention.sweep[i] - left_threshold) / 0.001));
    end
    retention.lobes(upper_left, lower_right);
  endtask

  task automatic shallow(input real right_threshold, input real left_threshold, output real upper_left, output real lower_right);
    retention.points = 201;
    for (int i = 0; i < retention.points; i++) begin
      retention.sweep[i] = 0.4 * i / 200.0;
      retention.right[i] = 0.4 / (1.0 + $exp((retention.sweep[i] - right_threshold) / 0.2));
      retention.left[i] = 0.4 / (1.0 + $exp((retention.sweep[i] - left_threshold) / 0.2));
    end
    retention.lobes(upper_left, lower_right);
  endtask

  // three supplies with exact statistics and no clipped lobes
  task automatic supplies_at(input real low, input real middle, input real high);
    retention.supplies = 3;
    retention.supply_volts[0] = low;
    retention.supply_volts[1] = middle;
    retention.supply_volts[2] = high;
    for (int j = 0; j < 3; j++) begin
      retention.lobe_count[j] = 1000;
      retention.lobe_clipped[j] = 0;
    end
  endtask

  task automatic linear_mean(input real sigma);
    for (int j = 0; j < 3; j++) begin
      retention.lobe_mean[j] = 0.4 * (retention.supply_volts[j] - 0.1);
      retention.lobe_sigma[j] = sigma;
    end
  endtask

  initial begin
    real upper_left, lower_right, volts;

    butterfly(0.12, 0.20, upper_left, lower_right);
    expect_near("upper-left lobe, skewed cell", upper_left, 0.118458, 0.001);
    expect_near("lower-right lobe, skewed cell", lower_right, 0.198458, 0.001);
    butterfly(0.20, 0.12, upper_left, lower_right);
    expect_near("upper-left lobe, mirrored cell", upper_left, 0.198458, 0.001);
    expect_near("lower-right lobe, mirrored cell", lower_right, 0.118458, 0.001);
    butterfly(0.20, 0.20, upper_left, lower_right);
    expect_near("balanced cell", upper_left, 0.193011, 0.001);

    // monostable cells: one inverter never switches, so its lobe is clipped and the other
    // lobe is the whole gap on the near side of the stable point
    butterfly(0.20, 0.45, upper_left, lower_right);
    expect_near("monostable cell, lost upper-left lobe", upper_left, 0.0, 0.0);
    expect_near("monostable cell, kept lower-right lobe", lower_right, 0.198, 0.002);
    butterfly(0.45, 0.20, upper_left, lower_right);
    expect_near("mirrored monostable cell, kept upper-left lobe", upper_left, 0.198, 0.002);
    expect_near("mirrored monostable cell, lost lower-right lobe", lower_right, 0.0, 0.0);

    // inverters with a gain of 0.5 cross once, so either way round the cell keeps one lobe at most
    shallow(0.21, 0.19, upper_left, lower_right);
    expect_near("cell without gain, lobes clipped", (upper_left == 0.0) + (lower_right == 0.0), 1.0, 0.0);
    shallow(0.19, 0.21, upper_left, lower_right);
    expect_near("mirrored cell without gain, lobes clipped", (upper_left == 0.0) + (lower_right == 0.0), 1.0, 0.0);

    // equation 3.2 through three exact points, then the tail of a linear mean
    supplies_at(0.3, 0.4, 0.5);
    for (int j = 0; j < 3; j++) begin
      volts = retention.supply_volts[j];
      retention.lobe_mean[j] = 0.05 + 0.3 * (volts * volts - 0.16) + 0.4 * (volts - 0.4);
      retention.lobe_sigma[j] = 0.012 + 0.02 * (volts - 0.4);
    end
    retention.fit();
    expect_near("fitted a", retention.a_fit, 0.3, 1e-9);
    expect_near("fitted b", retention.b_fit, 0.4, 1e-9);
    expect_near("fitted sigma0", retention.sigma0, 0.012, 1e-9);
    expect_near("fitted c", retention.c_fit, 0.02, 1e-9);
    expect_near("slope at v0", retention.slope(), 0.64, 1e-9);

    // mean 0.4 (v - 0.1), sigma 10 mV: the tail is 0.1 + sqrt(2) 0.01 3.6198743 / 0.4
    linear_mean(0.01);
    retention.fit();
    retention.tail(volts);
    expect_near("tail of a linear mean", volts, 0.227982, 0.0005);
    expect_near("allowed cell failure for 99% of 32 kb", retention.allowed_failure() * 1e7, 3.0671186, 0.0001);

    // the tail moves up with sigma, so a sign error in the fit shows here
    for (int j = 0; j < 3; j++) retention.lobe_sigma[j] = 0.02;
    retention.fit();
    retention.tail(volts);
    expect_near("tail with twice the sigma", volts, 0.355964, 0.0005);

    // the same tail from supplies above it, at the edge of their reach
    supplies_at(0.32, 0.37, 0.42);
    linear_mean(0.01);
    retention.fit();
    retention.tail(volts);
    expect_near("tail 92 mV below the fit supplies", volts, 0.227982, 0.0005);

    // tails out of reach, below and above the fit supplies
    supplies_at(0.34, 0.39, 0.44);
    linear_mean(0.01);
    retention.fit();
    retention.tail(volts);
    expect_fault("tail 112 mV below the lowest fit supply");
    supplies_at(0.3, 0.4, 0.5);
    linear_mean(0.04);
    retention.fit();
    retention.tail(volts);
    expect_fault("tail 112 mV above the highest fit supply");

    // clipped lobes: 1% passes, one lobe more fails, at either end of the fit
    supplies_at(0.3, 0.4, 0.5);
    linear_mean(0.01);
    retention.lobe_clipped[0] = 10;
    retention.lobe_clipped[2] = 10;
    retention.fit();
    expect_near("fit with 1% clipped at both ends", retention.fault == "" ? 1.0 : 0.0, 1.0, 0.0);
    retention.lobe_clipped[0] = 11;
    retention.lobe_clipped[2] = 0;
    retention.fit();
    expect_fault("fit with 1.1% clipped at the lowest supply");
    retention.lobe_clipped[0] = 0;
    retention.lobe_clipped[2] = 11;
    retention.fit();
    expect_fault("fit with 1.1% clipped at the highest supply");
    retention.lobe_clipped[2] = 0;
    retention.lobe_count[1] = 0;
    retention.fit();
    expect_fault("fit with a supply that has no lobes");
    supplies_at(0.4, 0.3, 0.5);
    linear_mean(0.01);
    retention.fit();
    expect_fault("fit with supplies out of order");

    // raw files
    retention.supplies = 0;
    retention.read_supply("tests/cases/butterfly_known.raw", 0.4);
    if (retention.fault != "") begin
      failed++;
      $display("FAIL: the known file was refused: %s", retention.fault);
      retention.fault = "";
    end
    expect_near("mean lobe of the known file", retention.lobe_mean[0], 0.156687, 0.001);
    expect_near("sigma of the known file", retention.lobe_sigma[0], 0.046188, 0.001);
    expect_near("clipped lobes of the known file", retention.lobe_clipped[0], 0.0, 0.0);
    retention.read_supply("tests/cases/butterfly_clipped.raw", 0.4);
    expect_near("clipped lobes of the file with a monostable cell", retention.lobe_clipped[1], 1.0, 0.0);
    expect_near("lobes of the file with a monostable cell", retention.lobe_count[1], 8.0, 0.0);
    retention.supplies = 0;
    retention.read_supply("tests/cases/butterfly_truncated.raw", 0.4);
    expect_fault("truncated file");
    retention.read_supply("tests/cases/butterfly_garbled.raw", 0.4);
    expect_fault("garbled value");
    retention.read_supply("tests/cases/butterfly_wrong_node.raw", 0.4);
    expect_fault("unexpected node name");
    retention.read_supply("tests/cases/butterfly_no_header.raw", 0.4);
    expect_fault("file with no header");
    retention.read_supply("tests/cases/no_such_file.raw", 0.4);
    expect_fault("missing file");
    retention.supplies = 2;
    retention.fit();
    expect_fault("fit with two supplies");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "retention model tests failed");
    $finish;
  end

endmodule
