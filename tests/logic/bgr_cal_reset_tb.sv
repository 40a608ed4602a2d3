`timescale 1ns / 1ps

module bgr_cal_reset_tb;

  localparam real PERIOD_NS = 1000.0;
  localparam real STEP_NS = PERIOD_NS / 4;
  localparam real SAMPLE_NS = 50.0;
  localparam real RELEASE_NS = 2250.0;
  localparam real HOLD_NS = 3000.0;
  localparam int POWERUP_CLOCKS = 40;
  localparam int TRIALS = 4 * POWERUP_CLOCKS + 1;
  localparam real END_NS = RELEASE_NS + TRIALS * STEP_NS + HOLD_NS + (POWERUP_CLOCKS + 2) * PERIOD_NS;
  localparam int REPORTS = 20;

  logic CLK = 1'b0;
  logic CMP = 1'b0;

  always #(PERIOD_NS / 2) CLK = ~CLK;

  // comparator decisions from a fixed pseudo-random sequence, a little after each falling edge
  int seed = 7;
  always @(negedge CLK) CMP <= #5 $random(seed);

  int unknown_outputs = 0;
  int completed = 0;
  int reports = 0;

  task automatic count_unknown(input int trial, input string when, input logic [9:0] outputs);
    unknown_outputs++;
    if (reports < REPORTS)
      $display("unknown output in trial %0d %0s at %.3f us: TRIM = %b, CAL EQ STB READY = %b", trial, when,
               $realtime / 1000.0, outputs[9:4], outputs[3:0]);
    reports++;
  endtask

  // Trial 0 only sees REL fall at power-on; trial k sees it again k quarter periods after the
  // release, which steps through the rising edge, the high phase, the falling edge and the low
  // phase of every clock of a power-up and a few clocks past READY.
  for (genvar k = 0; k < TRIALS; k++) begin : trial
    logic       REL;
    logic [5:0] TRIM;
    logic       CAL, EQ, STB, READY;
    bit         armed = 1'b0;
    bit         last_release = 1'b0;

    bgr_cal logic_core (
        .CLK(CLK), .REL(REL), .CMP(CMP), .TRIM(TRIM), .CAL(CAL), .EQ(EQ), .STB(STB), .READY(READY)
    );

    // Test the parity, not $isunknown, which Icarus 13 can give as 1 for a concatenation of
    // signals that are all known.
    function automatic bit unknown();
      return (^{TRIM, CAL, EQ, STB, READY}) === 1'bx;
    endfunction

    task automatic check(input string when);
      if (armed && unknown()) count_unknown(k, when, {TRIM, CAL, EQ, STB, READY});
    endtask

    // REL goes from x to low a moment after time zero, since a register holding x sees no reset
    // without that edge.
    initial begin
      REL = 1'bx;
      #1 REL = 1'b0;
      #(RELEASE_NS - 1) REL = 1'b1;
      if (k > 0) begin
        #(k * STEP_NS) REL = 1'b0;
        #(HOLD_NS) REL = 1'b1;
      end
      last_release = 1'b1;
    end

    always @(negedge REL) begin
      armed = 1'b1;
      #0.001 check("after the REL fall");
    end

    always @(posedge CLK) #0.001 check("after a rising edge");

    always @(negedge CLK) #0.001 check("after a falling edge");

    always #(SAMPLE_NS) check("between edges");

    always @(TRIM or CAL or EQ or STB or READY) #0 check("on a change");

    always @(posedge READY) if (last_release) completed++;
  end

  initial begin
    #(END_NS);
    $display("trials = %0d", TRIALS);
    $display("completed = %0d", completed);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
