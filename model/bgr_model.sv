`timescale 1ns / 1ps

// Real-number model of the reference loop. With the loop closed the op-amp holds the core at
//   X - Y = e(code, T) = vos + dac_offset(code, T)
// and the core turns that difference into
//   VREF = vbal(T) + core_gain(T) * e(code, T) + line * (AVDD - avdd_table)
// (Bandgap References, sections Bandgap Reference and Op Amp Offset and Output Impedance).
// vbal and core_gain come from the core with VREF forced, dac_offset from the op-amp with its DAC at
// every code, line from the op-amp at two supplies. The tables are read from a file at time zero.
module bgr_analog_model #(
    parameter PARAMS = "model_params.txt"
) (
    input  real        AVDD,
    input  real        TEMP,
    input  real        VOS,
    input  logic [5:0] TRIM,
    input  logic       CAL,
    input  logic       EQ,
    input  logic       STB,
    output real        VREF,
    output logic       CMP
);

  localparam int TEMPS = 12;
  localparam int CODES = 64;
  localparam real LATCH_DELAY_NS = 5.0;

  real temp_grid[TEMPS];
  real vbal[TEMPS];
  real core_gain[TEMPS];
  real loop_offset[TEMPS*CODES];
  real cal_offset[TEMPS*CODES];
  real line;
  real avdd_table;
  bit  loaded = 0;

  // parameter file, every entry exactly once
  localparam int ENTRIES = 3 * TEMPS + 2 * TEMPS * CODES + 2;
  bit seen[ENTRIES];

  function automatic int slot(input reg [8*32:1] key, input int index);
    int size, base;
    case (key)
      "temp": begin base = 0; size = TEMPS; end
      "vbal": begin base = TEMPS; size = TEMPS; end
      "core_gain": begin base = 2 * TEMPS; size = TEMPS; end
      "loop_offset": begin base = 3 * TEMPS; size = TEMPS * CODES; end
      "cal_offset": begin base = 3 * TEMPS + TEMPS * CODES; size = TEMPS * CODES; end
      "line": begin base = ENTRIES - 2; size = 1; end
      "avdd": begin base = ENTRIES - 1; size = 1; end
      default: return -1;
    endcase
    return (index >= 0 && index < size) ? base + index : -1;
  endfunction

  initial begin
    integer fd, fields, index, place;
    reg [8*32:1] key;
    reg [8*256:1] text;
    real value;

    fd = $fopen(PARAMS, "r");
    if (fd == 0) $fatal(1, "bgr_analog_model: cannot open %0s", PARAMS);
    while ($fgets(text, fd)) begin
      fields = $sscanf(text, "%s %d %f", key, index, value);
      if (fields <= 0 || key == "#") continue;
      place = slot(key, index);
      if (fields != 3 || place < 0 || seen[place])
        $fatal(1, "bgr_analog_model: garbled or repeated line in %0s: %0s", PARAMS, text);
      seen[place] = 1;
      case (key)
        "temp": temp_grid[index] = value;
        "vbal": vbal[index] = value;
        "core_gain": core_gain[index] = value;
        "loop_offset": loop_offset[index] = value;
        "cal_offset": cal_offset[index] = value;
        "line": line = value;
        default: avdd_table = value;
      endcase
    end
    $fclose(fd);
    foreach (seen[i]) if (!seen[i]) $fatal(1, "bgr_analog_model: %0s lacks entry %0d", PARAMS, i);
    loaded = 1;
  end

  // linear in temperature between grid points, held at the ends
  function automatic int below(input real t);
    int i;
    i = 0;
    while (i < TEMPS - 2 && t > temp_grid[i+1]) i = i + 1;
    return i;
  endfunction

  function automatic real between(input real low, input real high, input real t);
    int i;
    real s;
    i = below(t);
    s = (t - temp_grid[i]) / (temp_grid[i+1] - temp_grid[i]);
    s = s < 0.0 ? 0.0 : (s > 1.0 ? 1.0 : s);
    return low + s * (high - low);
  endfunction

  function automatic real vbal_at(input real t);
    int i;
    i = below(t);
    return between(vbal[i], vbal[i+1], t);
  endfunction

  function automatic real core_gain_at(input real t);
    int i;
    i = below(t);
    return between(core_gain[i], core_gain[i+1], t);
  endfunction

  function automatic real dac_offset(input int code, input bit half_step, input real t);
    int i;
    i = below(t);
    if (half_step) return between(cal_offset[i*CODES+code], cal_offset[(i+1)*CODES+code], t);
    return between(loop_offset[i*CODES+code], loop_offset[(i+1)*CODES+code], t);
  endfunction

  // closed-loop X - Y, and its comparator-mode twin with the half step on
  function automatic real loop_error(input int code, input real t);
    return VOS + dac_offset(code, 1'b0, t);
  endfunction

  function automatic real cal_error(input int code, input real t);
    return VOS + dac_offset(code, 1'b1, t);
  endfunction

  function automatic real vref_closed(input int code, input real t, input real avdd);
    return vbal_at(t) + core_gain_at(t) * loop_error(code, t) + line * (avdd - avdd_table);
  endfunction

  // reference: closed loop while CAL is low, held by the keeper while CAL is high
  always @(loaded, CAL, TRIM, TEMP, AVDD, VOS) begin
    if (!loaded) VREF = 0.0;
    else if (!CAL && !$isunknown(TRIM)) VREF = vref_closed(TRIM, TEMP, AVDD);
    else if (!CAL) VREF = 0.0;
  end

  // comparator: the latch fires on STB and holds its decision until the next one. A decision is
  // only taken in comparator mode with the equalizer open; otherwise it is unknown.
  always @(posedge STB)
    if (CAL === 1'b1 && EQ === 1'b0 && !$isunknown(TRIM))
      CMP <= #(LATCH_DELAY_NS) (cal_error(TRIM, TEMP) < 0.0);
    else
      CMP <= #(LATCH_DELAY_NS) 1'bx;

  initial CMP = 1'b0;

endmodule

// the macro: analog model and the calibration logic
module bgr_model #(
    parameter PARAMS = "model_params.txt"
) (
    input  logic       CLK,
    input  logic       REL,
    input  real        AVDD,
    input  real        TEMP,
    input  real        VOS,
    output real        VREF,
    output logic [5:0] TRIM,
    output logic       CAL,
    output logic       EQ,
    output logic       STB,
    output logic       CMP,
    output logic       READY
);

  bgr_analog_model #(.PARAMS(PARAMS)) analog (
      .AVDD(AVDD), .TEMP(TEMP), .VOS(VOS), .TRIM(TRIM), .CAL(CAL), .EQ(EQ), .STB(STB),
      .VREF(VREF), .CMP(CMP)
  );

  bgr_cal logic_core (
      .CLK(CLK), .REL(REL), .CMP(CMP), .TRIM(TRIM), .CAL(CAL), .EQ(EQ), .STB(STB), .READY(READY)
  );

endmodule
