// a 1 us tick, so that a rejected analog step of at most 1 us never moves d_cosim's time back by a tick
`timescale 1us/1us

// the controller and the loop sequencer as one d_cosim instance, since ngspice runs one Icarus image at a time
module loop_cosim (
  input  [24:0] in_bus,
  output [29:0] out_bus
);

  wire        pattern = in_bus[24];
  wire [7:0]  fail = in_bus[23:16];
  wire [15:0] dout = in_bus[15:0];

  localparam real CYCLE = 30.517578;

  // sleep clock
  // The clock is made here rather than in the deck, where each of its edges cost the run about
  // twenty time points. Each edge falls on the tick nearest its true time, and it is given as a
  // nonblocking update so that the controller sees a sequencer change made in the same tick.
  logic clk = 1'b0;
  real  next_edge = CYCLE / 2.0;
  always begin
    #(next_edge - $realtime);
    clk <= ~clk;
    next_edge += CYCLE / 2.0;
  end

  wire        rst_n, sleep, settled, floor_flag, ceiling_flag, canary_write, bypass;
  wire [4:0]  code, start_code;
  wire [2:0]  threshold;
  wire        strobe, read_mode, window, done;
  wire        data_even, data_odd;
  wire [15:0] wordline;

  rudlow_ctrl ctrl (
    .clk, .rst_n, .sleep, .threshold, .start_code, .fail,
    .code, .bypass, .canary_write, .settled, .floor(floor_flag), .ceiling(ceiling_flag)
  );

  loop_sequencer sequencer (
    .pattern, .settled, .floor_flag, .ceiling_flag, .bypass, .code, .fail, .dout,
    .rst_n, .sleep, .strobe, .read_mode, .window, .done,
    .data_even, .data_odd, .wordline, .threshold, .start_code
  );

  // d_cosim passes an output on only when it changes, and a bypass that is high from time zero
  // never does; held low for the first tick, it reaches the IP during the supply ramp
  logic started = 1'b0;
  initial #1 started = 1'b1;

  // marker of the controller's first paced decision after entry, for the deck's measurements
  wire decided = ctrl.first_decision === 1'b0;

  // ngspice 45 stalls or drops d_cosim outputs wider than 32 bits, so the columns take their
  // data from two lines, even and odd, which is all that a checkerboard needs
  assign out_bus = {code, bypass && started, canary_write, strobe, read_mode, window, done,
                    decided, data_odd, data_even, wordline};

endmodule
