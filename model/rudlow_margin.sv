`timescale 1ns/1ps

// margin figures from hold SNM sweeps and the settled rail
// With +survey the model prints each supply's lobe statistics and the lobes' mean over sigma
// at the tail, and stops, so that the bench can place the fit supplies; without it, exactly three supplies are fitted. A supply's cells
// may come in several files (+parts=N, +vtcJ_K for part K), one for each deck that swept them.
module rudlow_margin;

  rudlow_retention retention ();

  initial begin
    string path;
    real volts, rail_mv, tail_volts;
    int count, parts, millivolts;
    bit survey;

    survey = $test$plusargs("survey");
    if (!$value$plusargs("supplies=%d", count)) count = 3;
    if (!$value$plusargs("parts=%d", parts)) parts = 1;
    if (count < 1 || count > retention.MAX_SUPPLIES || (!survey && count != 3))
      $fatal(1, "margin: %0d supplies given", count);
    if (parts < 1) $fatal(1, "margin: %0d parts given", parts);

    // lobe statistics
    for (int j = 0; j < count; j++) begin
      if (!$value$plusargs($sformatf("supply%0d=%%f", j), volts))
        $fatal(1, "margin: +supply%0d is needed", j);
      for (int k = 0; k < parts; k++) begin
        if (!$value$plusargs($sformatf("vtc%0d_%0d=%%s", j, k), path)
            && !(parts == 1 && $value$plusargs($sformatf("vtc%0d=%%s", j), path)))
          $fatal(1, "margin: +vtc%0d_%0d is needed", j, k);
        retention.read_cells(path);
        if (retention.fault != "") $fatal(1, "margin: %s", retention.fault);
      end
      retention.end_supply(volts);
      if (retention.fault != "") $fatal(1, "margin: %s", retention.fault);
      millivolts = $rtoi(volts * 1000.0 + 0.5);
      if (survey) begin
        $display("survey %0d %.3f %.3f %0d %0d", millivolts, retention.lobe_mean[j] * 1000.0,
                 retention.lobe_sigma[j] * 1000.0, retention.lobe_clipped[j], retention.lobe_count[j]);
      end else begin
        $display("fit_supply%0d_mv = %0d", j, millivolts);
        $display("snm_mean%0d_mv = %.3f", j, retention.lobe_mean[j] * 1000.0);
        $display("snm_sigma%0d_mv = %.3f", j, retention.lobe_sigma[j] * 1000.0);
        $display("clipped%0d_pct = %.2f", j, retention.clipped_share(j) * 100.0);
      end
    end
    if (survey) begin
      $display("tail_ratio = %.6f", retention.tail_ratio());
      $finish;
    end

    // fit and tail
    retention.fit();
    if (retention.fault != "") $fatal(1, "margin: %s", retention.fault);
    retention.tail(tail_volts);
    if (retention.fault != "") $fatal(1, "margin: %s", retention.fault);

    $display("mu0_mv = %.3f", retention.mu0 * 1000.0);
    $display("sigma0_mv = %.3f", retention.sigma0 * 1000.0);
    $display("slope = %.4f", retention.slope());
    $display("tail_mv = %.2f", tail_volts * 1000.0);
    if ($value$plusargs("rail_mv=%f", rail_mv))
      $display("margin_mv = %.2f", rail_mv - tail_volts * 1000.0);
    $finish;
  end

endmodule
