// times in microseconds, the image's tick
`timescale 1us/1us

// loop testbench sequencer: write, sleep, hold, wake and read one pattern
module loop_sequencer (
  input             pattern,
  input             settled,
  input             floor_flag,
  input             ceiling_flag,
  input             bypass,
  input      [4:0]  code,
  input      [7:0]  fail,
  input      [15:0] dout,
  output reg        rst_n = 1'bx,
  output reg        sleep = 1'b0,
  output reg        strobe = 1'b0,
  output reg        read_mode = 1'b0,
  output reg        window = 1'b0,
  output reg        done = 1'b0,
  output reg        data_even = 1'b0,
  output reg        data_odd = 1'b0,
  output reg [15:0] wordline = 16'h0000,
  output     [2:0]  threshold,
  output     [4:0]  start_code
);

  localparam real CYCLE = 30.517578;
  localparam int START_CODE = 0;
  localparam int THRESHOLD = 4;
  localparam int SEARCH_CYCLES = 90;

  assign threshold = THRESHOLD;
  assign start_code = START_CODE;

  integer errors = 0;
  integer parked = 0;

  // failure group, as the controller watches it
  wire group_fail = |(fail & ((16'h0002 << THRESHOLD) - 1));

  // codes at which the group was seen failing during the search
  reg [31:0] failed_at = 0;
  reg        searching = 1'b0;
  always @(group_fail or code)
    if (searching && group_fail === 1'b1) failed_at[code] = 1'b1;

  // anything that moves during the hold
  reg hold_disturbed = 1'b0;
  reg holding = 1'b0;
  always @(group_fail or code)
    if (holding && (group_fail !== 1'b0 || code !== parked)) hold_disturbed = 1'b1;

  function automatic bit pattern_bit(bit inverse, int row, int column);
    return bit'((row + column) % 2) ^ inverse;
  endfunction

  // Each access is one strobe, and the deck's XSPICE gates give it its edges in nanoseconds,
  // since the image moves in 1 us ticks. Rows of one parity hold the same data in a
  // checkerboard, so they are written together.
  task automatic write_rows(bit inverse, int parity);
    read_mode = 1'b0;
    data_even = pattern_bit(inverse, parity, 0);
    data_odd = pattern_bit(inverse, parity, 1);
    wordline = parity ? 16'haaaa : 16'h5555;
    #1 strobe = 1'b1;
    #1 strobe = 1'b0;
    wordline = 16'h0000;
    #1;
  endtask

  // The sense latch holds its answer until the next access. The image receives a change of
  // its inputs up to a tick after the deck makes it, so dout is taken two ticks after the
  // strobe rises, when the latched answer has been in for at least a whole tick. A bit that
  // is not a clean level counts as an error.
  task automatic read_row(bit inverse, int row);
    read_mode = 1'b1;
    wordline[row] = 1'b1;
    #1 strobe = 1'b1;
    #2;
    for (int column = 0; column < 16; column++)
      if (dout[column] !== pattern_bit(inverse, row, column)) errors++;
    strobe = 1'b0;
    wordline[row] = 1'b0;
    #1;
  endtask

  task automatic run_pattern(bit inverse);
    bit good;
    for (int parity = 0; parity < 2; parity++) write_rows(inverse, parity);

    failed_at = 0;
    searching = 1'b1;
    #1 sleep = 1'b1;
    fork : wait_settled
      @(posedge settled) disable wait_settled;
      #(SEARCH_CYCLES * CYCLE) disable wait_settled;
    join
    searching = 1'b0;
    parked = code;

    // search result as the canaries showed it, not only as the controller claims it
    good = settled === 1'b1 && floor_flag === 1'b0 && ceiling_flag === 1'b0
           && parked > 0 && failed_at[parked - 1] === 1'b1;
    $display("search %0d: settled %b floor %b ceiling %b code %0d failed below %b",
             inverse, settled, floor_flag, ceiling_flag, parked,
             parked > 0 ? failed_at[parked - 1] : 1'b0);

    // hold of one whole cycle at the parked code, measured; a failure already standing
    // when the hold starts counts as well as one that moves during it
    hold_disturbed = group_fail !== 1'b0;
    holding = 1'b1;
    #(CYCLE / 4) window = 1'b1;
    #(CYCLE) window = 1'b0;
    holding = 1'b0;
    good = good && !hold_disturbed;
    $display("settled = %0d", good);
    $display("code = %0d", parked);

    // wake, and read once the bypass has held the rail at vdd for a few microseconds
    sleep = 1'b0;
    wait (bypass === 1'b1);
    #5;
    for (int row = 0; row < 16; row++) read_row(inverse, row);
    read_mode = 1'b0;
    $display("errors = %0d", errors);
  endtask

  // the bypass brings the rail from its operating point to vdd before the first write, and
  // a pattern input that is not a clean level leaves the run without figures
  // Reset is asserted after every process has started, so that the controller's flops see its
  // edge and are not left to run from unknown values.
  initial begin
    #0 rst_n = 1'b0;
    #(CYCLE / 4) rst_n = 1'b1;
    #(CYCLE);
    if (pattern === 1'b0 || pattern === 1'b1) run_pattern(pattern);
    else $display("loop sequencer: pattern input is %b, no pattern run", pattern);
    #1 done = 1'b1;
  end

endmodule
