`timescale 1ns / 1ps

module rudlow_ctrl_tb;

  localparam realtime PERIOD = 1.0e9 / 32768.0;
  localparam realtime STEP = 500.0;
  localparam realtime RAIL_TAU = 4000.0;
  localparam int NEVER = -1;
  localparam int TRACE_LENGTH = 1024;
  localparam int RELEASE_EDGE = 4;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       sleep = 1'b0;
  logic [2:0] threshold = 3'd4;
  logic [4:0] start_code = 5'd16;
  logic [7:0] fail;
  logic [4:0] code;
  logic       bypass;
  logic       canary_write;
  logic       settled;
  logic       floor;
  logic       ceiling;

  rudlow_ctrl dut (
    .clk          (clk),
    .rst_n        (rst_n),
    .sleep        (sleep),
    .threshold    (threshold),
    .start_code   (start_code),
    .fail         (fail),
    .code         (code),
    .bypass       (bypass),
    .canary_write (canary_write),
    .settled      (settled),
    .floor        (floor),
    .ceiling      (ceiling)
  );

  // clock, and sleep moved exactly on an edge
  // An early change is made ahead of the rising edge in the same time step, so the first
  // synchroniser flop takes it at that edge. A late one is a nonblocking update at the edge,
  // so the flop takes it one edge later.
  bit   edge_pending = 1'b0;
  bit   edge_early;
  logic edge_value;

  always #(PERIOD / 2.0) begin
    if (edge_pending && edge_early && !clk) begin
      sleep = edge_value;
      edge_pending = 1'b0;
    end
    clk = ~clk;
    if (edge_pending && clk) begin
      sleep <= edge_value;
      edge_pending = 1'b0;
    end
  end

  // plant
  // In the code plant set k flips once the code has stayed at or below fail_code[k] for
  // latency[k]. In the rail plant the rail follows the code with a 4 us time constant, and set
  // k flips after 12 us + 36 us / sqrt(overdrive in mV) with the rail under level[k]. A flipped
  // set stays flipped until the next write, and its detector output lags the write by stale
  // after canary_write falls.
  int         fail_code [8];
  realtime    latency [8];
  real        level [8];
  bit         rail_plant = 1'b0;
  real        rail = 1800.0;
  real        rail_low = 1800.0;
  real        undershoot = 0.0;
  realtime    undershoot_time = 45000.0;
  realtime    opened = 0.0;
  realtime    stale = 0.0;
  real        progress [8];
  realtime    write_end = 0.0;
  logic [7:0] flipped = '0;
  logic [7:0] lagging = '0;
  logic [7:0] glitch = '0;

  assign fail = flipped | lagging | glitch;

  always @(negedge canary_write) write_end = $realtime;

  function automatic realtime flip_time(input real overdrive);
    flip_time = 12000.0 + 36000.0 / $sqrt(overdrive);
  endfunction

  always #(STEP) begin
    real target;
    bit  failing;
    if (bypass) begin
      rail     = 1800.0;
      rail_low = 1800.0;
      opened   = $realtime;
    end else begin
      if (undershoot > 0.0 && $realtime - opened < undershoot_time) target = undershoot;
      else target = 300.0 + 20.0 * real'(code);
      rail += (target - rail) * (1.0 - $exp(-STEP / RAIL_TAU));
      if (rail < rail_low) rail_low = rail;
    end
    for (int set = 0; set < 8; set++) begin
      if (rail_plant) failing = rail < level[set];
      else failing = fail_code[set] != NEVER && int'(code) <= fail_code[set];
      if (bypass || canary_write) begin
        progress[set] = 0.0;
        if (flipped[set]) begin
          flipped[set] = 1'b0;
          lagging[set] = 1'b1;
        end
      end else if (failing) begin
        progress[set] += rail_plant ? STEP / flip_time(level[set] - rail) : STEP / latency[set];
        if (progress[set] >= 1.0 - 1.0e-9) flipped[set] = 1'b1;
      end else begin
        progress[set] = 0.0;
      end
      if (lagging[set] && !canary_write && $realtime >= write_end + stale)
        lagging[set] = 1'b0;
    end
  end

  // monitors, 1 ns after every edge
  int      cycle = 0;
  int      entry_cycle = -1;
  int      min_code = 31;
  int      rewrites = 0;
  int      returns = 0;
  int      settle_cycle = -1;
  logic [4:0] settle_code;
  logic [1:0] settle_flags;
  logic [4:0] previous_code = 5'd31;
  logic    previous_bypass = 1'b1;
  logic    previous_write = 1'b1;
  logic    previous_settled = 1'b0;
  int      trace_code [TRACE_LENGTH];
  bit      trace_write [TRACE_LENGTH];
  int      trace_length = 0;

  string   case_name;
  string   notes;
  int      errors;
  int      passed = 0;
  int      failed = 0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      if (errors < 4) notes = {notes, " ", what};
      errors++;
    end
  endtask

  always @(posedge clk) begin
    #1;
    cycle++;
    if (rst_n) begin
      check((^{code, bypass, canary_write, settled, floor, ceiling}) !== 1'bx,
            $sformatf("unknown output at cycle %0d", cycle));
      if (!bypass && previous_bypass) begin
        entry_cycle  = cycle;
        trace_length = 0;
      end
      if (!bypass && trace_length < TRACE_LENGTH) begin
        trace_code[trace_length]  = code;
        trace_write[trace_length] = canary_write;
        trace_length++;
      end
      if (!bypass && cycle - entry_cycle <= RELEASE_EDGE)
        check(code == 5'd31 && canary_write == (cycle - entry_cycle < RELEASE_EDGE),
              $sformatf("entry edge %0d: code %0d write %b", cycle - entry_cycle, code,
                        canary_write));
      if (!bypass && !previous_bypass) begin
        if (int'(code) > int'(previous_code) + 1) begin
          returns++;
          check(code == 5'd31 && canary_write && !previous_write,
                $sformatf("jump %0d to %0d without a rewrite", previous_code, code));
        end
        check(int'(code) + 1 >= int'(previous_code),
              $sformatf("step %0d to %0d", previous_code, code));
        check(!(canary_write && previous_write && cycle - entry_cycle >= RELEASE_EDGE),
              "canary_write high for more than one cycle");
        check(settled || !previous_settled, "settled fell while asleep");
      end
      if (settled && settle_cycle < 0) begin
        settle_cycle = cycle;
        settle_code  = code;
        settle_flags = {floor, ceiling};
      end
      if (!bypass && code < min_code) min_code = code;
      if (!bypass && canary_write && !previous_write) rewrites++;
    end
    previous_code    = code;
    previous_bypass  = bypass;
    previous_write   = canary_write;
    previous_settled = settled;
  end

  // case helpers
  task automatic begin_case(input string name);
    case_name = name;
    notes     = "";
    errors    = 0;
  endtask

  task automatic end_case(input string summary);
    if (errors == 0) begin
      passed++;
      $display("case %-30s PASS  %s", case_name, summary);
    end else begin
      failed++;
      $display("case %-30s FAIL  %s |%s", case_name, summary, notes);
    end
  endtask

  task automatic set_codes(input int c0, c1, c2, c3, c4, c5, c6, c7);
    rail_plant   = 1'b0;
    fail_code[0] = c0;
    fail_code[1] = c1;
    fail_code[2] = c2;
    fail_code[3] = c3;
    fail_code[4] = c4;
    fail_code[5] = c5;
    fail_code[6] = c6;
    fail_code[7] = c7;
  endtask

  // sets below the threshold fail lower, sets above fail higher
  task automatic set_ladder(input int group_code, input int chosen);
    rail_plant = 1'b0;
    for (int set = 0; set < 8; set++) begin
      if (group_code == NEVER)
        fail_code[set] = set > chosen ? 10 + 2 * set : NEVER;
      else if (set <= chosen)
        fail_code[set] = group_code - (chosen - set) < 0 ? NEVER : group_code - (chosen - set);
      else
        fail_code[set] = group_code + 2 * (set - chosen) > 31 ? 31 : group_code + 2 * (set - chosen);
    end
  endtask

  // set failure voltages in mV for the rail plant, fail_code being the highest code under each
  task automatic set_levels(input real l0, l1, l2, l3, l4, l5, l6, l7);
    rail_plant = 1'b1;
    level[0]   = l0;
    level[1]   = l1;
    level[2]   = l2;
    level[3]   = l3;
    level[4]   = l4;
    level[5]   = l5;
    level[6]   = l6;
    level[7]   = l7;
    for (int set = 0; set < 8; set++) begin
      fail_code[set] = NEVER;
      for (int index = 0; index < 32; index++)
        if (300.0 + 20.0 * index < level[set]) fail_code[set] = index;
    end
  endtask

  // group failing delta mV above the code failing, the other sets spread around it
  task automatic set_overdrive_ladder(input int failing, input real delta, input int chosen);
    real group_level;
    real spread [8];
    group_level = 300.0 + 20.0 * failing + delta;
    for (int set = 0; set < 8; set++)
      spread[set] = set < chosen ? group_level - 20.0 * (chosen - set) - 5.0
                                 : group_level + 40.0 * (set - chosen);
    set_levels(spread[0], spread[1], spread[2], spread[3], spread[4], spread[5], spread[6],
               spread[7]);
  endtask

  function automatic int group_code();
    group_code = NEVER;
    for (int set = 0; set <= threshold; set++)
      if (fail_code[set] > group_code) group_code = fail_code[set];
  endfunction

  function automatic int lookout_of(input int chosen);
    case (chosen)
      0, 1, 2: lookout_of = 5;
      3:       lookout_of = 6;
      4, 5:    lookout_of = 7;
      default: lookout_of = NEVER;
    endcase
  endfunction

  task automatic clear_monitors();
    min_code     = 31;
    rewrites     = 0;
    returns      = 0;
    settle_cycle = -1;
  endtask

  task automatic reset_plant();
    flipped    = '0;
    lagging    = '0;
    glitch     = '0;
    undershoot      = 0.0;
    undershoot_time = 45000.0;
    rail            = 1800.0;
    for (int set = 0; set < 8; set++) progress[set] = 0.0;
  endtask

  task automatic power_up(input int chosen, input int start, input realtime flip, input realtime lag);
    rst_n      = 1'b0;
    sleep      = 1'b0;
    threshold  = chosen[2:0];
    start_code = start[4:0];
    for (int set = 0; set < 8; set++) latency[set] = flip;
    stale      = lag;
    reset_plant();
    repeat (2) @(posedge clk);
    #1000 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    clear_monitors();
  endtask

  // Mode 0 raises sleep 1 us after an edge, as the sleep clock domain does. Modes 1 and 2
  // raise it exactly on an edge, taken by the synchroniser at that edge (1) or the next (2).
  // The bypass must open at the third edge after the first flop took sleep.
  task automatic enter_sleep(input int mode, output int entry);
    int taken;
    if (mode == 0) begin
      @(posedge clk);
      #1000 sleep = 1'b1;
      taken = cycle + 1;
    end else begin
      @(posedge clk);
      #1000;
      edge_value   = 1'b1;
      edge_early   = mode == 1;
      edge_pending = 1'b1;
      @(posedge clk);
      #2 taken = mode == 1 ? cycle : cycle + 1;
    end
    clear_monitors();
    while (cycle < taken + 1) begin
      @(posedge clk);
      #2 check(bypass && code == 5'd31 && canary_write, "bypass opened early");
    end
    @(posedge clk);
    #2 entry = cycle;
    check(!bypass && entry_cycle == entry && code == 5'd31 && canary_write,
          $sformatf("bypass %b code %0d write %b at the third edge", bypass, code, canary_write));
  endtask

  task automatic wait_settled(input int limit, output bit done);
    done = 1'b0;
    for (int wait_cycles = 0; wait_cycles < limit; wait_cycles++) begin
      @(posedge clk);
      #2;
      if (settled) begin
        done = 1'b1;
        break;
      end
    end
  endtask

  // returns just after the edge that raises canary_write while asleep
  task automatic wait_write_edge(input int limit, output bit done);
    done = 1'b0;
    for (int wait_cycles = 0; wait_cycles < limit; wait_cycles++) begin
      @(posedge clk);
      #2;
      if (canary_write && !bypass && cycle - entry_cycle > RELEASE_EDGE) begin
        done = 1'b1;
        break;
      end
    end
  endtask

  task automatic hold_cycles(input int count);
    repeat (count) @(posedge clk);
    #2;
  endtask

  // one failing sample on one set, seen at exactly one edge
  task automatic glitch_one_edge(input int set);
    @(negedge clk);
    glitch[set] = 1'b1;
    @(posedge clk);
    #2000 glitch[set] = 1'b0;
  endtask

  // Mode 0 drops sleep at once, between edges, and the awake values must follow at the fourth
  // edge. Modes 1 and 2 drop it on the next edge, early or late as in enter_sleep. The bypass
  // must close with sleep and stay closed, and the other outputs must move together.
  task automatic wake_and_check(input int mode, output logic [4:0] held_code);
    logic       held_write;
    logic [2:0] held_flags;
    int         awake_edge;
    if (mode == 0) begin
      held_code  = code;
      held_write = canary_write;
      held_flags = {settled, floor, ceiling};
      sleep = 1'b0;
      awake_edge = cycle + 4;
      #1000;
      check(bypass, "bypass not closed with sleep");
      check(code == held_code && canary_write == held_write && {settled, floor, ceiling} == held_flags,
            "outputs moved with the bypass");
    end else begin
      @(posedge clk);
      #1000;
      held_code    = code;
      edge_value   = 1'b0;
      edge_early   = mode == 1;
      edge_pending = 1'b1;
      @(posedge clk);
      #2 awake_edge = mode == 1 ? cycle + 3 : cycle + 4;
      check(bypass, "bypass not closed at the edge");
    end
    while (cycle < awake_edge - 1) begin
      @(posedge clk);
      #2 check(bypass, "bypass opened while waking");
    end
    @(posedge clk);
    #2;
    check(bypass && code == 5'd31 && canary_write && !settled && !floor && !ceiling,
          $sformatf("code %0d write %b flags %b at the awake edge", code, canary_write,
                    {settled, floor, ceiling}));
    repeat (4) begin
      @(posedge clk);
      #2;
      check(bypass && code == 5'd31 && canary_write && !settled && !floor && !ceiling,
            "awake values not held");
    end
  endtask

  // walk end and pacing of the last search from its trace, index 0 being the entry edge
  // Every paced step must come three edges after the last code change or the end of a write.
  // The search returned to 31 if the first change after the walk is a rewrite at 31.
  task automatic analyse_trace(output int walk_end, output int walk_steps, output bit returned);
    int stop;
    int last_event;
    int change;
    stop = RELEASE_EDGE + 1;
    while (stop < trace_length && trace_code[stop] == trace_code[stop - 1] - 1) stop++;
    walk_steps = stop - RELEASE_EDGE - 1;
    walk_end   = trace_code[stop - 1];
    change = stop;
    while (change < trace_length && trace_code[change] == walk_end) change++;
    returned = change < trace_length && trace_code[change] == 31 && trace_write[change];
    last_event = 0;
    for (int index = 1; index < trace_length; index++) begin
      if (index >= stop && trace_code[index] < trace_code[index - 1])
        check(index - last_event == 3, $sformatf("paced step to %0d %0d edges after the last change",
                                                 trace_code[index], index - last_event));
      if (trace_code[index] != trace_code[index - 1] || (trace_write[index - 1] && !trace_write[index]))
        last_event = index;
    end
  endtask

  // outcome of a search, expected from the plant
  // In the code plant every flip must come within 61 us, so none is missed at its code.
  task automatic check_search(input int chosen, input int start, output string summary);
    int expected;
    int failing;
    int lookout;
    int walk_end;
    int walk_steps;
    bit returned;
    bit done;
    failing = group_code();
    lookout = lookout_of(chosen);
    wait_settled(300, done);
    check(done, "never settled");
    hold_cycles(20);
    analyse_trace(walk_end, walk_steps, returned);
    check((walk_steps > 0) == (lookout != NEVER && start != 31),
          $sformatf("%0d walk steps", walk_steps));
    check(walk_end >= start, $sformatf("walk ended at %0d, under the start code", walk_end));
    if (failing == NEVER) begin
      expected = start;
      check(floor && !ceiling, "floor flag");
      check(rewrites == 0, $sformatf("%0d rewrites", rewrites));
      check(min_code == 0, $sformatf("lowest code %0d, not 0", min_code));
    end else if (failing >= 31) begin
      expected = 31;
      check(ceiling && !floor, "ceiling flag");
      check(rewrites == returned && returned == (walk_end < 31),
            $sformatf("%0d rewrites, returned %b", rewrites, returned));
    end else begin
      expected = failing + 1;
      check(!floor && !ceiling, "flags");
      check(returned == (walk_end <= failing), $sformatf("returned %b", returned));
      if (walk_end > failing)
        check(min_code >= failing - 1, $sformatf("went down to %0d", min_code));
      if (!rail_plant)
        check(rewrites == returned + 1, $sformatf("%0d rewrites", rewrites));
    end
    check(code == expected, $sformatf("parked at %0d, expected %0d", code, expected));
    check(settled && !bypass && !canary_write, "settled state");
    check(settle_code == expected && settle_flags == {floor, ceiling},
          $sformatf("code %0d flags %b when settled rose", settle_code, settle_flags));
    summary = $sformatf("threshold %0d start %0d failing %0d: walk to %0d, code %0d lowest %0d rewrites %0d%0s",
                        chosen, start, failing, walk_end, code, min_code, rewrites,
                        floor ? " floor" : ceiling ? " ceiling" : "");
  endtask

  // a full search with the expected park derived from the plant
  task automatic search_case(input string name, input int chosen, input int start,
                             input realtime flip, input realtime lag);
    int    entry;
    string summary;
    begin_case(name);
    power_up(chosen, start, flip, lag);
    enter_sleep(0, entry);
    check_search(chosen, start, summary);
    end_case(summary);
  endtask

  // settle on a plant whose group fails at failing, for the parked cases
  task automatic park_on(input int failing, input realtime lag, output bit done);
    int entry;
    set_ladder(failing, 4);
    power_up(4, 16, 20000.0, lag);
    enter_sleep(0, entry);
    wait_settled(300, done);
    hold_cycles(8);
  endtask

  // watchdog
  initial begin
    #(PERIOD * 20000.0);
    failed++;
    $display("case %-30s FAIL  run stopped by the watchdog", case_name);
    $display("%0d passed, %0d failed", passed, failed);
    $display("failures = %0d", failed);
    $fatal(1, "controller test timed out");
  end

  initial begin
    int entry;
    int parked;
    int earlier_rewrites;
    int rewrite_edge;
    int walk_end;
    int walk_steps;
    int chosen;
    bit returned;
    bit done;
    int slow_codes [6];
    int start_codes [3];
    int thresholds [3];
    real deltas [6];
    realtime lookout_flips [3];
    string summary;
    string results;
    logic [4:0] woken_code;

    // reset values
    begin_case("reset");
    set_ladder(12, 4);
    #(PERIOD / 8.0) rst_n = 1'b0;
    #(PERIOD / 8.0);
    check(code == 5'd31 && bypass && canary_write && !settled && !floor && !ceiling,
          "reset values");
    power_up(4, 16, 2000.0, 0.0);
    hold_cycles(3);
    check(code == 5'd31 && bypass && canary_write && !settled && !floor && !ceiling,
          "awake values");
    end_case("awake: bypass, code 31, canaries written");

    // entry
    begin_case("entry");
    set_ladder(12, 4);
    power_up(4, 16, 2000.0, 0.0);
    enter_sleep(0, entry);
    hold_cycles(RELEASE_EDGE - 1);
    check(canary_write && code == 5'd31, "write released early");
    hold_cycles(1);
    check(!canary_write && code == 5'd31, "write not released at the release edge");
    hold_cycles(1);
    check(code == 5'd30, "no walk step after the release");
    end_case($sformatf("bypass at the third edge, write released %0d edges later, then the walk",
                       RELEASE_EDGE));

    // parked code against failing code, flips well inside the sample point
    slow_codes = '{3, 9, 12, 18, 25, 30};
    foreach (slow_codes[index]) begin
      set_ladder(slow_codes[index], 4);
      search_case($sformatf("park_slow_flip_%0d", slow_codes[index]), 4, 16, 30000.0, 0.0);
    end
    set_ladder(12, 4);
    search_case("park_fast_flip_12", 4, 16, 1000.0, 0.0);
    set_ladder(0, 4);
    search_case("park_failing_0", 4, 16, 20000.0, 0.0);

    // start code below the failure
    set_ladder(12, 4);
    search_case("start_code_0", 4, 0, 30000.0, 0.0);
    set_ladder(20, 4);
    search_case("start_code_below_failing", 4, 4, 30000.0, 0.0);
    set_ladder(20, 4);
    search_case("start_code_at_failing", 4, 20, 30000.0, 0.0);

    // floor and ceiling
    set_ladder(NEVER, 4);
    search_case("never_fails_start_9", 4, 9, 2000.0, 0.0);
    set_ladder(NEVER, 4);
    search_case("never_fails_start_0", 4, 0, 2000.0, 0.0);
    set_ladder(NEVER, 4);
    search_case("never_fails_start_31", 4, 31, 2000.0, 0.0);
    set_ladder(31, 4);
    search_case("fails_at_31", 4, 16, 2000.0, 0.0);

    // threshold picks the group
    set_codes(6, 14, 8, 22, 24, 26, 28, 30);
    search_case("threshold_0", 0, 16, 20000.0, 0.0);
    search_case("threshold_2", 2, 16, 20000.0, 0.0);
    search_case("threshold_3", 3, 16, 20000.0, 0.0);
    search_case("threshold_6", 6, 16, 20000.0, 0.0);
    set_codes(NEVER, NEVER, NEVER, NEVER, NEVER, NEVER, NEVER, 27);
    search_case("threshold_7", 7, 16, 20000.0, 0.0);
    search_case("threshold_6_set_7_ignored", 6, 5, 20000.0, 0.0);

    // start codes 0, 12 and 31 on the tt set levels
    start_codes = '{0, 12, 31};
    thresholds  = '{0, 4, 7};
    foreach (thresholds[row])
      foreach (start_codes[column]) begin
        begin_case($sformatf("start_%0d_threshold_%0d", start_codes[column], thresholds[row]));
        set_levels(525, 555, 590, 625, 670, 710, 755, 795);
        power_up(thresholds[row], start_codes[column], 0.0, 0.0);
        enter_sleep(0, entry);
        check_search(thresholds[row], start_codes[column], summary);
        analyse_trace(walk_end, walk_steps, returned);
        check(walk_end > group_code(), "walk passed under the threshold set");
        end_case(summary);
      end

    // fs_hot set levels, the smallest lookout margin
    for (chosen = 0; chosen < 2; chosen++) begin
      begin_case($sformatf("fs_hot_threshold_%0d", chosen));
      set_levels(685, 700, 715, 740, 775, 825, 880, 910);
      power_up(chosen, 0, 0.0, 0.0);
      enter_sleep(0, entry);
      check_search(chosen, 0, summary);
      analyse_trace(walk_end, walk_steps, returned);
      check(walk_end > group_code(), "walk passed under the threshold set");
      end_case(summary);
    end

    // flip delay growing as the rail nears the failure voltage
    deltas = '{0.25, 1.0, 2.0, 5.0, 10.0, 19.0};
    foreach (deltas[index]) begin
      begin_case($sformatf("overdrive_%0d_uv", int'(deltas[index] * 1000.0)));
      set_overdrive_ladder(18, deltas[index], 4);
      power_up(4, 0, 0.0, 0.0);
      enter_sleep(0, entry);
      check_search(4, 0, summary);
      parked = code;
      hold_cycles(30);
      check(code == parked && code == 5'd19 && settle_code == 5'd19,
            $sformatf("settled at %0d, then code %0d", settle_code, code));
      end_case($sformatf("%0.2f mV under the failure at code 18: %s", deltas[index], summary));
    end

    // lookout 80 mV over the threshold set, flipping in up to three cycles
    begin_case("lookout_walk_end");
    results = "";
    thresholds = '{0, 3, 5};
    lookout_flips = '{2000.0, 45000.0, 90000.0};
    foreach (thresholds[row])
      foreach (lookout_flips[column]) begin
        for (int set = 0; set < 8; set++)
          fail_code[set] = set <= thresholds[row] ? 14 - (thresholds[row] - set)
                         : set < lookout_of(thresholds[row]) ? 16 : 18;
        rail_plant = 1'b0;
        power_up(thresholds[row], 0, 30000.0, 0.0);
        latency[lookout_of(thresholds[row])] = lookout_flips[column];
        enter_sleep(0, entry);
        check_search(thresholds[row], 0, summary);
        analyse_trace(walk_end, walk_steps, returned);
        check(walk_end >= 15, $sformatf("threshold %0d: walk ended at %0d", thresholds[row], walk_end));
        results = {results, $sformatf(" %0d", walk_end)};
      end
    end_case($sformatf("set failing at 14, lookout at 18: walk ends%s", results));

    // canary_write through the entry undershoot
    begin_case("entry_write_held");
    set_levels(525, 555, 590, 625, 670, 710, 755, 795);
    power_up(4, 0, 0.0, 0.0);
    undershoot = 600.0;
    enter_sleep(0, entry);
    repeat (RELEASE_EDGE) begin
      check(canary_write && code == 5'd31, $sformatf("write low %0d edges into the entry", cycle - entry));
      hold_cycles(1);
    end
    check(rail_low < 670.0, $sformatf("rail down to %0.0f mV only", rail_low));
    check(!canary_write && code == 5'd31, "write not released at the release edge");
    check_search(4, 0, summary);
    end_case({"undershoot to 600 mV for 45 us: ", summary});

    // undershoot still falling at the third edge
    // The rail stays at 650 mV until 25 us after the third edge and then recovers with the
    // plant's 4 us constant. Sets 4, 6 and 7 released at the third edge would flip in it, so
    // the walk and the park must match those of the same plant without the undershoot.
    begin_case("undershoot_after_release");
    set_levels(525, 555, 590, 625, 670, 710, 755, 795);
    power_up(4, 0, 0.0, 0.0);
    enter_sleep(0, entry);
    check_search(4, 0, summary);
    analyse_trace(walk_end, walk_steps, returned);
    parked = code;
    chosen = walk_end;
    earlier_rewrites = rewrites;
    power_up(4, 0, 0.0, 0.0);
    undershoot = 650.0;
    undershoot_time = 3.0 * PERIOD + 25000.0;
    enter_sleep(0, entry);
    check_search(4, 0, summary);
    analyse_trace(walk_end, walk_steps, returned);
    check(rail_low < 652.0, $sformatf("rail down to %0.0f mV only", rail_low));
    check(walk_end == chosen && !returned && returns == 0,
          $sformatf("walk to %0d, %0d without the undershoot, returned %b", walk_end, chosen, returned));
    check(code == parked && rewrites == earlier_rewrites,
          $sformatf("code %0d with %0d rewrites, %0d with %0d without the undershoot", code, rewrites,
                    parked, earlier_rewrites));
    end_case($sformatf("650 mV to 25 us after the third edge: %s", summary));

    // return to 31 after a walk past the failure
    begin_case("rewrite_on_return");
    results = "";
    set_codes(8, 9, 10, 11, 12, NEVER, NEVER, NEVER);
    power_up(4, 0, 20000.0, 10000.0);
    enter_sleep(0, entry);
    check_search(4, 0, summary);
    check(returns == 1, "no return from code 0");
    results = {results, $sformatf(" code %0d", code)};
    set_codes(12, 13, 14, 15, 16, 13, 20, 22);
    power_up(0, 5, 20000.0, 10000.0);
    latency[5] = 60000.0;
    enter_sleep(0, entry);
    check_search(0, 5, summary);
    check(returns == 1, "no return after a late lookout");
    results = {results, $sformatf(" code %0d", code)};
    set_codes(8, 9, 10, 11, 12, NEVER, NEVER, NEVER);
    power_up(4, 12, 20000.0, 10000.0);
    enter_sleep(0, entry);
    check_search(4, 12, summary);
    check(returns == 1, "no return from the start code");
    results = {results, $sformatf(" code %0d", code)};
    wake_and_check(0, woken_code);
    hold_cycles(3);
    enter_sleep(0, entry);
    check_search(4, 12, summary);
    check(returns == 1, "no return after the second entry");
    results = {results, $sformatf(" code %0d", code)};
    end_case({"four searches with a return, parked at", results});

    // stale failure after the rewrite
    begin_case("stale_after_rewrite");
    park_on(12, 10000.0, done);
    parked = code;
    hold_cycles(60);
    check(done && parked == 13, $sformatf("parked at %0d", parked));
    check(code == parked && rewrites == 1,
          $sformatf("code %0d after the hold, %0d rewrites", code, rewrites));
    end_case($sformatf("stale 10 us: code %0d held 60 cycles, rewrites %0d", code, rewrites));

    // single glitch while parked
    begin_case("one_glitch_parked");
    park_on(12, 10000.0, done);
    parked = code;
    earlier_rewrites = rewrites;
    glitch_one_edge(4);
    hold_cycles(10);
    check(code == parked && rewrites == earlier_rewrites,
          $sformatf("code %0d from %0d", code, parked));
    end_case($sformatf("code %0d held", code));

    // two glitches in a row while parked
    begin_case("two_glitches_parked");
    park_on(12, 10000.0, done);
    parked = code;
    earlier_rewrites = rewrites;
    glitch_one_edge(2);
    glitch_one_edge(2);
    hold_cycles(30);
    check(code == parked + 1 && rewrites == earlier_rewrites + 1,
          $sformatf("code %0d from %0d, %0d rewrites", code, parked, rewrites - earlier_rewrites));
    end_case($sformatf("code %0d to %0d, one rewrite", parked, code));

    // two glitches a cycle apart
    begin_case("glitches_not_adjacent");
    park_on(12, 10000.0, done);
    parked = code;
    earlier_rewrites = rewrites;
    glitch_one_edge(4);
    @(posedge clk);
    glitch_one_edge(4);
    hold_cycles(10);
    check(code == parked && rewrites == earlier_rewrites, $sformatf("code %0d from %0d", code, parked));
    end_case($sformatf("code %0d held", code));

    // glitches outside the group
    begin_case("two_glitches_above_threshold");
    park_on(12, 10000.0, done);
    parked = code;
    earlier_rewrites = rewrites;
    glitch_one_edge(5);
    glitch_one_edge(5);
    hold_cycles(10);
    check(code == parked && rewrites == earlier_rewrites, $sformatf("code %0d from %0d", code, parked));
    end_case($sformatf("code %0d held", code));

    // drift while parked
    begin_case("drift_parked");
    park_on(12, 10000.0, done);
    parked = code;
    earlier_rewrites = rewrites;
    fail_code[3] = 13;
    hold_cycles(40);
    check(code == parked + 1 && rewrites == earlier_rewrites + 1 && !ceiling,
          $sformatf("code %0d from %0d, %0d rewrites", code, parked, rewrites - earlier_rewrites));
    end_case($sformatf("code %0d to %0d", parked, code));

    begin_case("drift_parked_to_ceiling");
    park_on(30, 10000.0, done);
    parked = code;
    earlier_rewrites = rewrites;
    fail_code[4] = 31;
    hold_cycles(40);
    check(parked == 31 && code == 5'd31 && ceiling && rewrites == earlier_rewrites,
          $sformatf("code %0d from %0d, ceiling %b", code, parked, ceiling));
    end_case($sformatf("code %0d, ceiling %b", code, ceiling));

    // sample point at two cycles
    // A 40 us flip is caught at the failing code and a 70 us one a code lower, after which the
    // verify moves the code up once more before settled.
    begin_case("flip_after_one_cycle");
    set_ladder(12, 4);
    power_up(4, 16, 40000.0, 0.0);
    enter_sleep(0, entry);
    wait_settled(300, done);
    hold_cycles(30);
    check(done && settle_code == 5'd13 && min_code == 12,
          $sformatf("settled at %0d, lowest %0d", settle_code, min_code));
    check(code == 5'd13 && rewrites == 1, $sformatf("code %0d, %0d rewrites", code, rewrites));
    end_case($sformatf("flip 40 us: settled at %0d, lowest %0d", settle_code, min_code));

    begin_case("flip_after_two_cycles");
    set_ladder(12, 4);
    power_up(4, 16, 70000.0, 0.0);
    enter_sleep(0, entry);
    wait_settled(300, done);
    hold_cycles(30);
    check(done && settle_code == 5'd13 && min_code == 11,
          $sformatf("settled at %0d, lowest %0d", settle_code, min_code));
    check(code == 5'd13 && rewrites == 2, $sformatf("code %0d, %0d rewrites", code, rewrites));
    end_case($sformatf("flip 70 us: settled at %0d, lowest %0d, rewrites %0d", settle_code,
                       min_code, rewrites));

    // ignore window after the rewrite, d is the edge that raises canary_write
    begin_case("window_stale_edges_ignored");
    set_ladder(12, 4);
    power_up(4, 16, 20000.0, 10000.0);
    enter_sleep(0, entry);
    wait_write_edge(300, done);
    check(done, "no rewrite");
    @(posedge clk);
    glitch_one_edge(4);
    hold_cycles(30);
    check(code == 5'd13 && rewrites == 1, $sformatf("code %0d, %0d rewrites", code, rewrites));
    end_case("samples of edges d to d+2 failing: code held");

    begin_case("window_last_edge");
    set_ladder(12, 4);
    power_up(4, 16, 20000.0, 10000.0);
    enter_sleep(0, entry);
    wait_write_edge(300, done);
    check(done, "no rewrite");
    @(posedge clk);
    glitch_one_edge(4);
    glitch_one_edge(4);
    hold_cycles(30);
    check(code == 5'd14 && rewrites == 2, $sformatf("code %0d, %0d rewrites", code, rewrites));
    end_case("samples of edges d to d+3 failing: verify raises the code");

    begin_case("window_then_watch");
    set_ladder(12, 4);
    power_up(4, 16, 20000.0, 10000.0);
    enter_sleep(0, entry);
    wait_write_edge(300, done);
    check(done, "no rewrite");
    repeat (2) @(posedge clk);
    glitch_one_edge(4);
    glitch_one_edge(4);
    hold_cycles(30);
    check(code == 5'd14 && rewrites == 2, $sformatf("code %0d, %0d rewrites", code, rewrites));
    end_case("samples of edges d+3 and d+4 failing: code raised once");

    // verify window
    begin_case("verify_window");
    set_ladder(12, 4);
    power_up(4, 16, 20000.0, 10000.0);
    enter_sleep(0, entry);
    wait_write_edge(300, done);
    rewrite_edge = cycle;
    wait_settled(20, done);
    check(done && cycle == rewrite_edge + 7 && code == 5'd13,
          $sformatf("settled %0d edges after the rewrite at code %0d", cycle - rewrite_edge, code));
    set_ladder(12, 4);
    power_up(4, 16, 20000.0, 10000.0);
    enter_sleep(0, entry);
    wait_write_edge(300, done);
    repeat (5) @(posedge clk);
    glitch_one_edge(4);
    hold_cycles(30);
    check(code == 5'd14 && rewrites == 2 && settle_code == 5'd14,
          $sformatf("sample d+6 failing: code %0d, %0d rewrites", code, rewrites));
    end_case("settled at d+7, a failing sample of d+6 raises the code");

    // timing of the loop bench's search
    begin_case("search_timing");
    set_codes(14, 15, 16, 17, 18, 20, 22, 24);
    power_up(4, 0, 20000.0, 0.0);
    enter_sleep(0, entry);
    check_search(4, 0, summary);
    check(settle_cycle - entry == 33 + RELEASE_EDGE, $sformatf("settled %0d edges after entry", settle_cycle - entry));
    end_case($sformatf("settled at code %0d, %0d edges after sleep", settle_code, settle_cycle - entry + 3));

    // wake
    begin_case("wake_parked");
    park_on(12, 0.0, done);
    @(posedge clk);
    #1000 wake_and_check(0, woken_code);
    end_case("bypass with sleep, code 31 and write at the fourth edge");

    begin_case("wake_during_descent");
    set_ladder(12, 4);
    power_up(4, 16, 2000.0, 0.0);
    enter_sleep(0, entry);
    hold_cycles(17 + RELEASE_EDGE);
    #1000 wake_and_check(0, woken_code);
    analyse_trace(walk_end, walk_steps, returned);
    check(woken_code < walk_end, $sformatf("woke at %0d, walk ended at %0d", woken_code, walk_end));
    hold_cycles(3);
    enter_sleep(0, entry);
    check_search(4, 16, summary);
    end_case($sformatf("woke at code %0d in the paced search, %s", woken_code, summary));

    begin_case("wake_during_walk");
    set_ladder(12, 4);
    power_up(4, 0, 2000.0, 0.0);
    enter_sleep(0, entry);
    hold_cycles(2 + RELEASE_EDGE);
    #1000 wake_and_check(0, woken_code);
    check(woken_code > 18 && woken_code < 30, $sformatf("woke at %0d", woken_code));
    hold_cycles(3);
    enter_sleep(0, entry);
    check_search(4, 0, summary);
    end_case($sformatf("woke at code %0d in the walk, %s", woken_code, summary));

    begin_case("wake_during_verify");
    set_ladder(12, 4);
    power_up(4, 16, 2000.0, 0.0);
    enter_sleep(0, entry);
    wait_write_edge(300, done);
    hold_cycles(2);
    #1000 wake_and_check(0, woken_code);
    check(woken_code == 5'd13, $sformatf("woke at %0d", woken_code));
    hold_cycles(3);
    enter_sleep(0, entry);
    check_search(4, 16, summary);
    end_case($sformatf("woke at code %0d two edges after the rewrite, %s", woken_code, summary));

    begin_case("wake_during_rewrite");
    set_ladder(12, 4);
    power_up(4, 16, 2000.0, 0.0);
    enter_sleep(0, entry);
    wait_write_edge(300, done);
    check(done, "no rewrite");
    wake_and_check(0, woken_code);
    check(woken_code == 5'd13, $sformatf("woke at %0d", woken_code));
    end_case("bypass with sleep, code 31 and write at the fourth edge");

    begin_case("wake_during_entry");
    set_ladder(12, 4);
    power_up(4, 16, 2000.0, 0.0);
    enter_sleep(0, entry);
    #1000 wake_and_check(0, woken_code);
    end_case("bypass with sleep");

    begin_case("sleep_again_after_wake");
    park_on(18, 0.0, done);
    #1000 wake_and_check(0, woken_code);
    hold_cycles(3);
    enter_sleep(0, entry);
    wait_settled(300, done);
    check(done && code == 5'd19 && rewrites == 1, $sformatf("parked at %0d", code));
    end_case($sformatf("parked at %0d again", code));

    // sleep exactly on an edge
    begin_case("sleep_on_edge_entry");
    results = "";
    for (int mode = 1; mode <= 2; mode++) begin
      set_ladder(12, 4);
      power_up(4, 16, 20000.0, 0.0);
      enter_sleep(mode, entry);
      check_search(4, 16, summary);
      results = {results, $sformatf(" code %0d", code)};
    end
    end_case({"taken at the edge and the next, parked at", results});

    begin_case("sleep_on_edge_wake");
    results = "";
    for (int mode = 1; mode <= 2; mode++) begin
      set_ladder(12, 4);
      power_up(4, 16, 20000.0, 0.0);
      enter_sleep(0, entry);
      hold_cycles(6);
      wake_and_check(mode, woken_code);
      results = {results, $sformatf(" walk %0d", woken_code)};
      hold_cycles(1);
      enter_sleep(mode, entry);
      hold_cycles(20);
      wake_and_check(mode, woken_code);
      results = {results, $sformatf(" search %0d", woken_code)};
      hold_cycles(2);
      enter_sleep(0, entry);
      check_search(4, 16, summary);
      results = {results, $sformatf(" parked %0d,", code)};
    end
    end_case({"woke at codes", results.substr(0, results.len() - 2)});

    $display("%0d passed, %0d failed", passed, failed);
    $display("failures = %0d", failed);
    if (failed > 0) $fatal(1, "controller test failed");
    $finish;
  end

endmodule
