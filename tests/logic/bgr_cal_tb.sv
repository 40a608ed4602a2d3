`timescale 1ns / 1ps

module bgr_cal_tb #(
    parameter PARAMS = "tests/cases/model_params_tt.txt"
);

  localparam real PERIOD_NS = 1000.0;
  localparam int CODES = 64;
  localparam int BITS = 6;
  localparam logic [5:0] MID_SCALE = 6'd32;
  localparam real RESIDUAL_MAX = 0.8e-3;
  localparam real TIE_V = 1.0e-6;
  localparam real LIMIT_NS = 100.0e6;

  // Two synchronizer clocks, the release from WAIT_RELEASE, four settling clocks, three for each
  // of the six bits, PARK, then six clocks of CLOSE.
  localparam int READY_EDGES = 2 + 1 + 4 + 3 * BITS + 1 + 6;

  logic       CLK = 1'b0;
  logic       REL;
  real        AVDD = 3.3;
  real        TEMP = 27.0;
  real        VOS = 0.0;
  real        VREF;
  logic [5:0] TRIM;
  logic       CAL, EQ, STB, CMP, READY;

  bgr_model #(.PARAMS(PARAMS)) dut (
      .CLK(CLK), .REL(REL), .AVDD(AVDD), .TEMP(TEMP), .VOS(VOS), .VREF(VREF), .TRIM(TRIM),
      .CAL(CAL), .EQ(EQ), .STB(STB), .CMP(CMP), .READY(READY)
  );

  int    failures = 0;
  int    cases = 0;
  string case_name = "power-on";

  task automatic fail(input string what);
    failures++;
    $display("FAIL %0s: %0s", case_name, what);
  endtask

  // clock, held at its level while stopped
  bit clock_on = 1'b0;
  always #(PERIOD_NS / 2) if (clock_on) CLK = ~CLK;

  // per-search bookkeeping, cleared at each release
  int edges = 0;
  int strobes = 0;
  int ready_edges = -1;
  bit cal_fell = 1'b0;

  always @(posedge REL) begin
    edges = 0;
    strobes = 0;
    ready_edges = -1;
    cal_fell = 1'b0;
  end

  always @(posedge CLK) if (REL === 1'b1) edges++;

  always @(negedge CAL) if (REL === 1'b1) cal_fell = 1'b1;

  // sequencing, with the integration a clock and a half from EQ's fall to STB's rise
  realtime eq_fell = 0.0;
  always @(negedge EQ) eq_fell = $realtime;

  always @(posedge STB) begin
    strobes++;
    if (CAL !== 1'b1 || EQ !== 1'b0)
      fail($sformatf("STB rose with CAL = %b and EQ = %b", CAL, EQ));
    else if ($realtime - eq_fell != 1.5 * PERIOD_NS)
      fail($sformatf("STB rose %.0f ns after EQ fell", $realtime - eq_fell));
    if (strobes > BITS) fail($sformatf("STB pulse %0d in one search", strobes));
  end

  always @(posedge READY) begin
    ready_edges = edges;
    if (CAL !== 1'b0 || !cal_fell) fail("READY rose before CAL fell");
    if (strobes != BITS) fail($sformatf("READY rose after %0d STB pulses", strobes));
  end

  // mid-cycle levels, away from both clock edges
  always @(negedge CLK or posedge CLK) begin
    #(PERIOD_NS / 4);
    if (REL === 1'b1) begin
      // Test the parity, not $isunknown, which Icarus 13 can give as 1 for a concatenation of
      // signals that are all known.
      if ((^{TRIM, CAL, EQ, STB, READY}) === 1'bx)
        fail($sformatf("unknown output at %.3f us: TRIM = %b, CAL = %b, EQ = %b, STB = %b, READY = %b",
                       $realtime / 1000.0, TRIM, CAL, EQ, STB, READY));
      if (EQ === 1'b1 && CAL !== 1'b1) fail("EQ high with CAL low");
      if (READY === 1'b1 && (CAL !== 1'b0 || EQ !== 1'b0 || STB !== 1'b0))
        fail("CAL, EQ or STB high after READY");
    end
  end

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real loop_error(input int code);
    return dut.analog.loop_error(code, TEMP);
  endfunction

  // The search parts codes c - 1 and c on the comparator's half step at c, which may lie off half
  // the step between them; two codes whose residuals differ by less than twice that are a tie.
  function automatic real tie_window(input int code);
    real half_step, step;
    half_step = dut.analog.cal_error(code, TEMP) - loop_error(code);
    step = loop_error(code - 1) - loop_error(code);
    return TIE_V + 2.0 * magnitude(half_step - step / 2.0);
  endfunction

  task automatic expect_reset(input string when);
    if (TRIM !== MID_SCALE || CAL !== 1'b0 || EQ !== 1'b0 || STB !== 1'b0 || READY !== 1'b0)
      fail($sformatf("%0s: TRIM = %b, CAL = %b, EQ = %b, STB = %b, READY = %b, not the reset values",
                     when, TRIM, CAL, EQ, STB, READY));
  endtask

  // REL low for a few clocks, then released a quarter period after a falling edge
  task automatic hold_reset(input real vos, input real temp);
    REL = 1'b0;
    #0.001;
    expect_reset("REL low");
    VOS = vos;
    TEMP = temp;
    repeat (3) @(negedge CLK);
    #(PERIOD_NS / 4) REL = 1'b1;
  endtask

  task automatic wait_ready();
    int i;
    for (i = 0; i < READY_EDGES + 16 && READY !== 1'b1; i++) @(posedge CLK);
    #0.001;
  endtask

  // code against the model's closed-loop residual at every code
  task automatic check_search(input real vos);
    int code, best;
    real error, best_error, low, high;
    logic [5:0] held;

    wait_ready();
    if (READY !== 1'b1) begin
      fail($sformatf("no READY within %0d clocks of the release", READY_EDGES + 16));
      return;
    end
    if (ready_edges != READY_EDGES)
      fail($sformatf("READY on clock %0d after the release, expected %0d", ready_edges, READY_EDGES));
    if ($isunknown(TRIM)) begin
      fail($sformatf("TRIM = %b at READY", TRIM));
      return;
    end

    held = TRIM;
    repeat (4) @(posedge CLK);
    #0.001;
    if (TRIM !== held || READY !== 1'b1) fail("TRIM or READY moved after READY");
    if (strobes != BITS) fail($sformatf("%0d STB pulses in the search", strobes));

    code = TRIM;
    best = 0;
    best_error = magnitude(loop_error(0));
    low = loop_error(0);
    high = low;
    for (int c = 1; c < CODES; c++) begin
      error = loop_error(c);
      if (magnitude(error) < best_error) begin
        best = c;
        best_error = magnitude(error);
      end
      if (error < low) low = error;
      if (error > high) high = error;
    end
    error = loop_error(code);

    if (code != best && !((code == best + 1 || code == best - 1) &&
                          magnitude(error) - best_error <= tie_window(code > best ? code : best)))
      fail($sformatf("code %0d (%.3f mV), the nearest is %0d (%.3f mV)", code, error * 1e3, best,
                     loop_error(best) * 1e3));
    if (low <= 0.0 && high >= 0.0) begin
      if (magnitude(error) > RESIDUAL_MAX)
        fail($sformatf("residual %.3f mV at code %0d, more than %.1f mV", error * 1e3, code,
                       RESIDUAL_MAX * 1e3));
    end else if (code != 0 && code != CODES - 1) begin
      fail($sformatf("offset beyond the DAC range, but code %0d is not pinned at an end", code));
    end

    $display("case %0s: vos = %.3f mV, temp = %.0f C, code = %0d, residual = %.3f mV", case_name,
             vos * 1e3, TEMP, code, error * 1e3);
  endtask

  task automatic search(input string name, input real vos, input real temp);
    case_name = name;
    cases++;
    hold_reset(vos, temp);
    check_search(vos);
  endtask

  // offsets at the balance of chosen codes, a fifth of a step either side, halfway between
  // neighbours, beyond both ends, and fixed values of both signs
  task automatic offset_cases(input real temp);
    real dac[CODES];
    real step, vos;
    int codes[11] = '{0, 1, 2, 9, 31, 32, 33, 54, 61, 62, 63};
    real fixed[10] = '{-12.0e-3, -5.0e-3, -1.0e-3, -0.25e-3, -0.05e-3,
                       0.05e-3, 0.25e-3, 1.0e-3, 5.0e-3, 12.0e-3};
    real fractions[3] = '{-0.2, 0.0, 0.2};
    real beyond[2] = '{3.0, 30.0};

    TEMP = temp;
    for (int c = 0; c < CODES; c++) dac[c] = loop_error(c) - VOS;

    foreach (codes[i]) begin
      step = magnitude(dac[codes[i] == CODES - 1 ? codes[i] : codes[i] + 1] -
                       dac[codes[i] == CODES - 1 ? codes[i] - 1 : codes[i]]);
      if (codes[i] > 0 && codes[i] < CODES - 1 && magnitude(dac[codes[i]] - dac[codes[i] - 1]) < step)
        step = magnitude(dac[codes[i]] - dac[codes[i] - 1]);
      foreach (fractions[j])
        search($sformatf("code %0d %+.1f step at %.0f C", codes[i], fractions[j], temp),
               -dac[codes[i]] + fractions[j] * step, temp);
    end

    foreach (codes[i])
      if (codes[i] == 0 || codes[i] == 31 || codes[i] == 62)
        search($sformatf("tie of codes %0d and %0d at %.0f C", codes[i], codes[i] + 1, temp),
               -(dac[codes[i]] + dac[codes[i] + 1]) / 2.0, temp);

    foreach (beyond[k]) begin
      vos = -dac[0] + beyond[k] * (dac[1] - dac[0]);
      search($sformatf("beyond code 0 by %0.0f steps at %.0f C", beyond[k], temp), vos, temp);
      vos = -dac[CODES-1] + beyond[k] * (dac[CODES-2] - dac[CODES-1]);
      search($sformatf("beyond code 63 by %0.0f steps at %.0f C", beyond[k], temp), vos, temp);
    end

    foreach (fixed[i])
      search($sformatf("fixed %+.2f mV at %.0f C", fixed[i] * 1e3, temp), fixed[i], temp);
  endtask

  // REL falls a given time after a rising edge of the search, with CAL, EQ, STB and READY as
  // given just before; the search after it must still be right
  task automatic interrupted(input string name, input int clocks, input real after_edge_ns,
                             input logic [3:0] levels, input real vos);
    case_name = $sformatf("REL fall %0s", name);
    cases++;
    hold_reset(-1.0e-3, 27.0);
    repeat (clocks - 1) @(posedge CLK);
    #(PERIOD_NS + after_edge_ns - 100.0);
    if ({CAL, EQ, STB, READY} !== levels)
      fail($sformatf("CAL, EQ, STB, READY = %b before the fall, expected %b", {CAL, EQ, STB, READY},
                     levels));
    #100.0 REL = 1'b0;
    #0.001;
    expect_reset("at once after the REL fall");
    repeat (2) @(posedge CLK);
    #0.001;
    expect_reset("two clocks after the REL fall");
    hold_reset(vos, 27.0);
    check_search(vos);
  endtask

  // REL released with the clock stopped, then the clock starts
  task automatic late_clock(input string name, input logic level, input real vos);
    case_name = $sformatf("clock late, %0s", name);
    cases++;
    REL = 1'b0;
    #0.001;
    expect_reset("REL low");
    VOS = vos;
    TEMP = 27.0;
    wait (CLK === level);
    #(PERIOD_NS / 4) clock_on = 1'b0;
    #(PERIOD_NS) REL = 1'b1;
    #20000.0;
    expect_reset("clock stopped after the release");
    if (edges != 0) fail($sformatf("%0d clock edges counted while stopped", edges));
    clock_on = 1'b1;
    check_search(vos);
  endtask

  initial begin
    #(LIMIT_NS);
    failures++;
    $display("FAIL %0s: watchdog at %.0f ms, the cases did not finish", case_name, LIMIT_NS * 1e-6);
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    REL = 1'bx;
    #1 REL = 1'b0;
    wait (dut.analog.loaded);

    // power-on with the clock stopped, released before it starts
    late_clock("power-on", 1'b0, 2.0e-3);
    late_clock("stopped high", 1'b1, -2.0e-3);

    offset_cases(27.0);
    offset_cases(-40.0);
    offset_cases(125.0);

    interrupted("while settling", 5, 250.0, 4'b0000, 3.1e-3);
    interrupted("at the first EQ", 7, 250.0, 4'b1100, -3.1e-3);
    interrupted("while integrating bit 3", 14, 250.0, 4'b1000, 7.0e-3);
    interrupted("with STB high on bit 2", 18, 750.0, 4'b1010, -7.0e-3);
    interrupted("at the decision of bit 0", 25, 0.0, 4'b1010, 11.0e-3);
    interrupted("in PARK", 25, 250.0, 4'b1110, -11.0e-3);
    interrupted("while closing", 29, 750.0, 4'b0000, 0.4e-3);
    interrupted("after READY", 35, 250.0, 4'b0001, -0.4e-3);

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
