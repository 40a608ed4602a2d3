`timescale 1ns / 1ps

module bgr_model_tb;

  localparam real CLOCK_NS = 1000.0;
  localparam real RELEASE_NS = 2000.0;
  localparam int SEARCH_LIMIT_NS = 100000;

  string params;
  real avdd = 3.3;
  real temp = 27.0;
  real vos = 0.0;
  real vref;
  real offset_span = 15e-3;
  real offset_step = 0.05e-3;
  real ready_ns;
  real sweep_temps[] = '{-40.0, -25.0, -10.0, 5.0, 20.0, 35.0, 50.0, 65.0, 80.0, 95.0, 110.0, 125.0};
  real search_temps[] = '{-40.0, 27.0, 125.0};
  logic clk = 1'b0;
  logic rel = 1'b0;
  logic [5:0] trim;
  logic cal, eq, stb, cmp, ready;

  bgr_model dut (
      .CLK(clk), .REL(rel), .AVDD(avdd), .TEMP(temp), .VOS(vos), .VREF(vref), .TRIM(trim),
      .CAL(cal), .EQ(eq), .STB(stb), .CMP(cmp), .READY(ready)
  );

  always #(CLOCK_NS / 2) clk = ~clk;

  // one power-up: REL rises between clock edges, READY ends the search
  task automatic power_up(output real ready_after_ns);
    real start;
    rel = 1'b0;
    #(CLOCK_NS + RELEASE_NS) rel = 1'b1;
    start = $realtime;
    fork : search
      wait (ready === 1'b1);
      #(SEARCH_LIMIT_NS) $fatal(1, "bgr_model_tb: READY did not rise");
    join_any
    disable search;
    ready_after_ns = $realtime - start;
  endtask

  initial begin
    if (!$value$plusargs("avdd=%f", avdd)) $fatal(1, "bgr_model_tb: no +avdd");
    void'($value$plusargs("span=%f", offset_span));
    void'($value$plusargs("step=%f", offset_step));

    // closed-loop VREF and X - Y at every code, for the records
    if ($test$plusargs("codes"))
      for (int code = 0; code < 64; code++)
        $display("code %0d %.7f %.6e", code, dut.analog.vref_closed(code, 27.0, avdd),
                 dut.analog.loop_error(code, 27.0));

    // code of a power-up at 27 c, held through the sweep
    temp = 27.0;
    vos = 0.0;
    power_up(ready_ns);
    $display("powerup %0d %.4f", trim, ready_ns / 1000.0);
    foreach (sweep_temps[i]) begin
      temp = sweep_temps[i];
      #(CLOCK_NS);
      $display("sweep %.1f %.7f", temp, vref);
    end

    // the search over offsets of both signs
    foreach (search_temps[i]) begin
      temp = search_temps[i];
      for (vos = -offset_span; vos <= offset_span + offset_step / 2; vos = vos + offset_step) begin
        power_up(ready_ns);
        $display("search %.1f %.6e %0d %.6e", temp, vos, trim, dut.analog.loop_error(trim, temp));
      end
    end
    $display("done");
    $finish;
  end

endmodule
