`timescale 1us/1us

// known answers for the loop sequencer, one case a run
module sequencer_tb;

  reg         pattern = 1'b0;
  reg         settled = 1'b0;
  reg         floor_flag = 1'b0;
  reg         ceiling_flag = 1'b0;
  reg         bypass = 1'b1;
  reg  [4:0]  code = 5'd31;
  reg  [7:0]  fail = 8'h00;
  reg  [15:0] dout;
  wire        rst_n, sleep, strobe, read_mode, window, done, data_even, data_odd;
  wire [15:0] wordline;
  wire [2:0]  threshold;
  wire [4:0]  start_code;

  loop_sequencer sequencer (
    .pattern, .settled, .floor_flag, .ceiling_flag, .bypass, .code, .fail, .dout,
    .rst_n, .sleep, .strobe, .read_mode, .window, .done,
    .data_even, .data_odd, .wordline, .threshold, .start_code
  );

  // case settings
  string    name;
  int       flip_row = -1;
  int       flip_column = 0;
  int       stuck_row = -1;
  int       latency = 0;
  int       fail_code = 11;
  int       park = 12;
  bit [7:0] fail_bits = 8'h10;
  bit       park_floor = 1'b0;
  bit       park_ceiling = 1'b0;
  bit       code_moves = 1'b0;
  bit       group_fails = 1'b0;
  bit       steady_fail = 1'b0;

  initial begin
    if (!$value$plusargs("case=%s", name)) name = "clean0";
    if (name == "clean1") pattern = 1'b1;
    else if (name == "flip_first") begin flip_row = 0; flip_column = 3; end
    else if (name == "flip_last") begin flip_row = 15; flip_column = 15; end
    else if (name == "row_x") stuck_row = 7;
    else if (name == "second_tick") latency = 1;
    else if (name == "third_tick") latency = 2;
    else if (name == "floor") park_floor = 1'b1;
    else if (name == "ceiling") park_ceiling = 1'b1;
    else if (name == "not_below") fail_code = 10;
    else if (name == "outside_group") fail_bits = 8'h20;
    else if (name == "code_moves") code_moves = 1'b1;
    else if (name == "group_fails") group_fails = 1'b1;
    else if (name == "steady_fail") steady_fail = 1'b1;
    else if (name == "pattern_x") pattern = 1'bx;
    else if (name != "clean0") $fatal(1, "bench: no case %s", name);
  end

  // array and sense latch
  // A delay shorter than a tick can't be expressed at this precision, so an answer given
  // inside tick k lands at its start as a nonblocking update, after anything sampled then.
  reg [15:0] cells [16];

  task automatic answer(logic [15:0] value);
    #(latency) dout <= value;
  endtask

  always @(posedge strobe)
    for (int row = 0; row < 16; row++)
      if (wordline[row] === 1'b1 && read_mode === 1'b0) begin
        for (int column = 0; column < 16; column++)
          cells[row][column] = column % 2 ? data_odd : data_even;
        if (row == flip_row) cells[row][flip_column] = ~cells[row][flip_column];
      end else if (wordline[row] === 1'b1 && read_mode === 1'b1) begin
        answer(row == stuck_row ? 16'bx : cells[row]);
      end

  // controller stand-in
  // The walk clears each failure before the code moves, so that the sequencer sees it at
  // exactly one code.
  initial begin
    wait (sleep === 1'b1);
    #2 bypass = 1'b0;

    for (int step = 31; step >= fail_code; step--) begin
      code = step;
      #3;
    end
    fail = fail_bits;
    #3 fail = 8'h00;
    #1 code = park;
    #3 if (steady_fail) fail = 8'h01;
    #2 {settled, floor_flag, ceiling_flag} = {1'b1, park_floor, park_ceiling};

    // disturbances inside the hold
    #15;
    if (code_moves) code = park + 1;
    if (group_fails) fail = 8'h01;
    #2 if (group_fails) fail = 8'h00;

    wait (sleep === 1'b0);
    {settled, floor_flag, ceiling_flag, fail} = '0;
    bypass = 1'b1;
  end

  // end of run
  always @(posedge done) begin
    #1 $display("bench: done");
    $finish;
  end

  initial begin
    #5000 $display("bench: timeout");
    $finish;
  end

endmodule
