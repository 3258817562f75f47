// The logic has no delays. Its time unit is a microsecond so that an Icarus image holding it has a
// 1 us tick: ngspice's d_cosim can't take simulated time back, and reports an error when a rejected
// analog step moves its time back by more than one tick, which a step of at most 1 us never does.
`timescale 1us / 1us

module rudlow_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       sleep,
  input  logic [2:0] threshold,
  input  logic [4:0] start_code,
  input  logic [7:0] fail,
  output logic [4:0] code,
  output logic       bypass,
  output logic       canary_write,
  output logic       settled,
  output logic       floor,
  output logic       ceiling
);

  typedef enum logic [2:0] {
    AWAKE,
    ENTRY,
    WALK,
    SEARCH,
    VERIFY,
    CLIMB,
    PARKED
  } state_t;

  localparam logic [4:0] TOP_CODE = 5'd31;

  // Lookout set for each threshold, threshold 7 in the top nibble and 8 for none. It fails at
  // least 80 mV above the threshold set at every corner of the canary sweep, and for thresholds
  // 0 to 4 at least 110 mV, because at ss_cold a lookout under its failure voltage takes about
  // 100 us to read failed and the walk runs on past it. Check it whenever the canaries change.
  localparam logic [31:0] LOOKOUT = {4'd8, 4'd8, 4'd7, 4'd7, 4'd6, 4'd5, 4'd5, 4'd5};

  state_t     state;
  logic [1:0] reset_sync;
  logic       reset_n;
  logic       sleep_meta;
  logic       sleep_sync;
  logic [7:0] fail_sync;
  logic [7:0] group;
  logic [3:0] lookout;
  logic       group_fail;
  logic       lookout_fail;
  logic       bypass_hold;
  logic       first_decision;
  logic       strike;
  logic [2:0] count;

  // reset release
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // sleep and fail synchronisers
  // Every fail sample is used one edge after it is taken, which gives the flop a full cycle to
  // resolve, and sleep gets two flops because every state flop depends on it.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      sleep_meta <= 1'b0;
      sleep_sync <= 1'b0;
      fail_sync  <= '0;
    end else begin
      sleep_meta <= sleep;
      sleep_sync <= sleep_meta;
      fail_sync  <= fail;
    end

  // failure group and lookout
  always_comb
    for (int set = 0; set < 8; set++)
      group[set] = (set <= threshold);

  assign lookout      = LOOKOUT[4 * threshold +: 4];
  assign group_fail   = |(fail_sync & group);
  assign lookout_fail = !lookout[3] && fail_sync[lookout[2:0]];

  // The bypass closes as soon as sleep falls, ahead of the synchroniser, so a wake never
  // waits on the state machine.
  assign bypass = bypass_hold || !sleep;

  // search and park
  // A paced decision is taken at the third edge after a code change or the end of a write, on
  // the sample of the second edge. count runs the pace, the entry and the verify and hold windows.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state          <= AWAKE;
      code           <= TOP_CODE;
      bypass_hold    <= 1'b1;
      canary_write   <= 1'b1;
      settled        <= 1'b0;
      floor          <= 1'b0;
      ceiling        <= 1'b0;
      first_decision <= 1'b1;
      strike         <= 1'b0;
      count          <= '0;
    end else if (!sleep_sync && state != AWAKE) begin
      // the rest follows in AWAKE, one edge after the bypass
      bypass_hold <= 1'b1;
      state       <= AWAKE;
    end else begin
      case (state)
        AWAKE: begin
          code           <= TOP_CODE;
          canary_write   <= 1'b1;
          settled        <= 1'b0;
          floor          <= 1'b0;
          ceiling        <= 1'b0;
          first_decision <= 1'b1;
          strike         <= 1'b0;
          count          <= '0;
          if (sleep_sync && code == TOP_CODE) begin
            bypass_hold <= 1'b0;
            state       <= ENTRY;
          end else begin
            bypass_hold <= 1'b1;
          end
        end

        // discharge to code 31, with the canaries written to the fourth edge
        // At ss_cold the rail is still falling 13 us after the third edge, and a set released
        // into that undershoot can read failed.
        ENTRY:
          if (count != 3'd3) begin
            count <= count + 3'd1;
          end else begin
            canary_write <= 1'b0;
            count        <= '0;
            if (lookout[3] || start_code == TOP_CODE) state <= SEARCH;
            else                                      state <= WALK;
          end

        // one code a cycle down to start_code, stopped by the lookout
        WALK:
          if (lookout_fail) begin
            count <= 3'd1;
            state <= SEARCH;
          end else begin
            code <= code - 5'd1;
            if (code - 5'd1 == start_code) state <= SEARCH;
          end

        SEARCH:
          if (canary_write) begin
            canary_write <= 1'b0;
            count        <= '0;
          end else if (count != 3'd2) begin
            count <= count + 3'd1;
          end else begin
            count          <= '0;
            first_decision <= 1'b0;
            if (group_fail && code == TOP_CODE) begin
              settled <= 1'b1;
              ceiling <= 1'b1;
              state   <= PARKED;
            end else if (group_fail && first_decision) begin
              // The walk passed the failure. The canaries are rewritten on the way back to
              // 31, since a set that failed would still read failed there.
              code         <= TOP_CODE;
              canary_write <= 1'b1;
            end else if (group_fail) begin
              code         <= code + 5'd1;
              canary_write <= 1'b1;
              state        <= VERIFY;
            end else if (code != 5'd0) begin
              code <= code - 5'd1;
            end else begin
              state <= CLIMB;
            end
          end

        // The first three samples after a rewrite can still show the failure it cleared,
        // so only the next four are watched, and any one of them failing moves the code up.
        VERIFY: begin
          canary_write <= 1'b0;
          if (count >= 3'd3 && group_fail) begin
            count <= '0;
            if (code == TOP_CODE) begin
              settled <= 1'b1;
              ceiling <= 1'b1;
              state   <= PARKED;
            end else begin
              code         <= code + 5'd1;
              canary_write <= 1'b1;
            end
          end else if (count == 3'd6) begin
            count   <= 3'd3;
            settled <= 1'b1;
            state   <= PARKED;
          end else begin
            count <= count + 3'd1;
          end
        end

        // no failure down to code 0
        CLIMB:
          if (code == start_code) begin
            settled <= 1'b1;
            floor   <= 1'b1;
            count   <= '0;
            state   <= PARKED;
          end else begin
            code <= code + 5'd1;
          end

        // two failing samples in a row move the code up
        PARKED: begin
          canary_write <= 1'b0;
          if (ceiling) begin
            count <= '0;
          end else if (count != 3'd3) begin
            count <= count + 3'd1;
          end else if (group_fail && strike) begin
            strike <= 1'b0;
            if (code == TOP_CODE) begin
              ceiling <= 1'b1;
            end else begin
              code         <= code + 5'd1;
              canary_write <= 1'b1;
              count        <= '0;
            end
          end else begin
            strike <= group_fail;
          end
        end

        default: begin
          bypass_hold <= 1'b1;
          state       <= AWAKE;
        end
      endcase
    end
  end

endmodule
