# bracketref

bracketref is a self-calibrating 1.2 V bandgap reference for a power-management chip on IHP
SG13G2. It runs from a 2.7 to 3.6 V analog supply (AVDD) over -40 to 125 C, and its calibration
logic runs from the chip's always-on 1.2 V rail (DVDD). At every power-up it measures the offset
of its own op-amp, with the op-amp as the preamplifier of a StrongARM latch and a 6-bit binary
search, and trims the offset away with a current DAC in the op-amp's first stage. The loop then
closes and READY rises.

Each bit of the search takes three clocks of the 1 MHz clock. In the first, the trial code is
applied and EQ ties the first stage's output D1 to the op-amp output, so that the second stage is a
diode at its closed-loop current. EQ then falls, the first stage integrates the residual offset for
a clock and a half, and STB fires the latch at the falling edge of the third clock. A half-step
unit is on while CAL is high, so the search rounds to the nearest code. After the sixth bit EQ
parks the output at the diode level for one clock, the loop closes, and READY rises six clocks
later, about 41.5 us after the start of a 10 us supply ramp at typical. The loop closes in two steps:
a weak switch first, so that the op-amp lifts its own output to VREF, and the strong output switch
about 0.8 us later at typical. A keeper current equal to the core's feeds VREF at all times, so VREF sees no
step in its load as CAL rises or falls, and the op-amp's output stage carries that much less.

Every analog block is a hand-written SPICE subcircuit on sg13_hv MOS, npn13G2, rppd, rhigh and
cap_cmim. The logic is synthesisable SystemVerilog and runs inside the transistor benches
through ngspice's d_cosim on Icarus Verilog.

## Block diagram

```
 AVDD ──┬─────────────────────────────────────────────────────────────┐
        │                                                             │
      bias ──IB, IZ──► opamp (ota_pair, trim_dac) ──VOA──► calsw ──► VREF ──► bgr_core
        │  ──IK (keeper)────────────────────────────────────────────► │       (Ra, Rb, R1..R3,
        │                      ▲ INP, INN ◄── calsw ◄── X, Y ◄────────┼────── Q1 ×24, Q2 ×192)
        │                      │ T0..T5, CAL, EQ                      │
        └─IBS─► startup ◄──────┼─────────────────────── VREF ─────────┤
                   │ REL       │                                      │
                   ▼           │          latch (VOA against VREF) ◄──┘
                 lvldn       lvlup ×9          │ CMP
                   │           ▲               ▼
 DVDD ─────────────┼───────────┼────────────  lvldn
                   ▼           │               │
                 REL ──► bgr_cal (SystemVerilog) ◄── CMP        CLK (1 MHz) ──► bgr_cal ──► READY
                               TRIM[5:0], CAL, EQ, STB
```

| Block | File | Ports |
|---|---|---|
| PTAT core | spice/bgr_core.spice (typed out by spice/gen_bgr_core.py), drawn by layout/bgr_core.py | VREF X Y VSS |
| Input pair | spice/ota_pair.spice, drawn by layout/ota_pair.py | INP INN S D1 D2 VDD |
| Trim DAC | spice/trim_dac.spice, drawn by layout/trim_dac.py | D1 D2 IZ T0..T5 T0B..T5B H HB VDD VSS |
| Op-amp (hierarchy) | spice/opamp.spice | INP INN OUT IB IZ CAL CALB EQ EQB T0..T5 T0B..T5B VDD VSS |
| Bias | spice/bias.spice | IB IZ IK IBS VDD VSS |
| Start-up | spice/startup.spice | VREF IBS DVDD CAL REL VDD VSS |
| Calibration switches | spice/calsw.spice | X Y VOA VREF INP INN CAL CALB VDD VSS |
| Latch | spice/latch.spice | INP INN STB Q VDD VSS |
| Level shifters | spice/lvlup.spice, spice/lvldn.spice | A Y YB VDDL VDDH VSS |
| Analog top (hierarchy) | spice/bgr_ana.spice | AVDD DVDD VSS VREF REL CMP TRIM0..5 CAL EQ STB |
| Calibration logic | rtl/bgr_cal.sv | CLK REL CMP TRIM[5:0] CAL EQ STB READY |

## Results

The figures come from the full sign-off run of `signoff run signoff/bgr.toml` in .ci/run on a
clean clone of commit 72c6bb6, on the schematics. The drawn blocks lose their estimated wire loads there,
since their schematics are the LVS references (see Drawn blocks). The corners are tt (AVDD 3.3 V,
DVDD 1.2 V, 27 C), ss_cold (2.7 V, 1.08 V, -40 C) and ff_hot (3.6 V, 1.32 V, 125 C). Where a row
has mismatch samples or temperatures, the range over them is given. A figure in bold misses its
limit and is listed in `signoff/pending`, together with every part not built yet.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| function_typical, function_corners (VREF after calibration) | 1.164 to 1.236 V | 1.2042 V | 1.2072 V | 1.1986 V | powerup |
| vref_initial (8 samples, 27 C) | 1.164 to 1.236 V | 1.1930 to 1.2127 V | 1.1996 to 1.2191 V | 1.1887 to 1.2086 V | powerup |
| offset_residual (8 samples, -40, 27, 125 C) | at most 0.8 mV | 0.010 to 0.414 mV | 0.002 to 0.347 mV | 0.011 to 0.353 mV | powerup |
| offset_sigma (stretch, 16 samples, 27 C) | | 2.87 mV | | | powerup |
| ready_time | at most 50 us | 41.5 us | 44.5 us | 40.5 us | powerup |
| ready_settled | at most 2 mV | 0.0 mV | 0.0 mV | 0.0 mV | powerup |
| supply_current (3.3 V, 27 C) | at most 60 uA | 38.9 uA | | | powerup |
| vref_tc (8 samples) | at most 100 ppm/C | 4.2 to 55.1 ppm/C | 6.9 to 76.3 ppm/C | 7.4 to 45.7 ppm/C | tc |
| vref_tc_typical (stretch) | at most 40 ppm/C | 11.9 ppm/C | | | tc |
| dac_lsb (-40, 27, 125 C) | at most 1.0 mV | 0.633 to 0.648 mV | 0.648 to 0.657 mV | 0.602 to 0.623 mV | dac |
| dac_range (stretch, smaller side) | four sigma of the offset | 18.6 mV (6.5 sigma) | | | dac |
| psrr_1k | at least 45 dB | 71.0 dB | 69.7 dB | 72.0 dB | psrr |
| phase_margin (10 pF) | at least 50 deg | 65.7 deg | 68.2 deg | 62.1 deg | stb |
| startup_slow_ramp (1 ms ramp) | 1.164 to 1.236 V | 1.2040 V | 1.2069 V | 1.1985 V | startup |
| model_match (model against transistors, -40 to 125 C, code held) | at most 3 mV | 0.031 mV | 0.033 mV | 0.030 mV | model |
| residual_offset_model (search through the model, -40, 27, 125 C) | at most 0.8 mV | 0.303 mV | 0.307 mV | 0.303 mV | model |
| logic_bench (failures of the self-checking logic bench) | 0 | 0 | | | logic |
| logic_reset (outputs left unknown after REL falls) | 0 | 0 | | | logic |
| flow_violations (routed logic) | 0 | 0 | | | flow |
| flow_setup_slack (slow corner, 5 % derate) | at least 0 ns | 29.09 ns | | | flow |
| flow_hold_slack (fast corner, 5 % derate) | at least 0 ns | 0.125 ns | | | flow |

The DAC count adds a bench offset that follows the code, as the op-amp's own offset does in use;
without it the core has no operating point at code 0 at -40 C (doc/design_notes.rst, Loop at code 0
in the cold). psrr_1k and phase_margin are judged on the schematics here; the configuration
signoff/bgr_loop.toml judges the same figures with the drawn blocks extracted (see Drawn blocks).
The model rows compare the model with the schematics, and the logic and flow rows are judged once,
since the flow times its own slow and fast corners.

The rows of the project's own configuration, from the design review, are:

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| rel_steady (falls of REL in a powerup) | 0 | 0 | 0 | 0 | powerup |
| vref_held_in_cal (VREF drop with the loop open) | at most 50 mV | 14.2 mV | 9.9 mV | 16.0 mV | powerup |
| vref_cal_excursion (either way, CAL high and 2 us after) | at most 50 mV | 14.2 mV | 18.0 mV | 20.8 mV | powerup |
| cmp_matches_loop (static trip against closed loop) | at most 0.1 mV | 0.0009 mV | 0.0056 mV | 0.0041 mV | dac_cmp |
| quarter_lsb_decisions (six bits at plus and minus a quarter LSB) | 0 wrong | 0 | 0 | 0 | dac_cmp |
| half_step_rounds | 0.25 to 0.75 LSB | 0.499 LSB | 0.491 LSB | 0.493 LSB | dac_cmp |
| dac_lsb_drift (mean step, codes 16 to 48) | at most 1 % | 0.39 % | 0.26 % | 0.36 % | dac_cmp |
| dac_step_ratio (8 samples, 27 C) | at most 1.3 | **1.056 to 1.316** | | | dac |
| loop_gain_1k | at least 55 dB | 58.6 dB | 57.5 dB | 58.4 dB | stb |
| loop_crossover | at least 0.7 MHz | 0.93 MHz | 0.77 MHz | 1.12 MHz | stb |
| rel_low_at_2v3 | at most 0.2 V | 0.0 V | 0.0 V | 0.0 V | startup |
| avdd_monitor_rise (8 samples at tt) | 2.3 to 2.7 V | 2.580 V (2.519 to 2.600 V) | 2.609 V | 2.492 V | startup_block |
| avdd_monitor_fall (8 samples at tt) | 2.3 to 2.7 V | 2.481 V (2.421 to 2.500 V) | 2.509 V | 2.400 V | startup_block |
| dvdd_good_rise (8 samples at tt) | at most 1.06 V | 1.012 V (0.989 to 1.016 V) | 1.023 V | 0.978 V | startup_block |
| dvdd_good_fall (8 samples at tt) | at least 0.92 V | 0.969 V (0.947 to 0.973 V) | 0.977 V | 0.940 V | startup_block |
| dvdd_good_fall_high_avdd (AVDD 3.6 V) | at least 0.92 V | | 0.980 V | | startup_block |
| shifter_floor (AVDD 2.7 and 3.6 V) | at most 0.9 V | 0.76 V | 0.86 V | 0.60 V | lvl_cross |
| rel_low_avdd_ramp (logic-side REL) | at most 0.3 V | 0.0 V | 0.0 V | 0.0 V | startup_block |
| rel_low_mid_ramps (logic-side REL below 2.3 V of AVDD, ramps of 20 to 300 us) | at most 0.3 V | 0.0 V | 0.0 V | 0.0 V | startup_ramps |
| rel_once_mid_ramps (ramps on which REL does not rise exactly once) | 0 | 0 | 0 | 0 | startup_ramps |
| avdd_late_ready, avdd_late_vref (DVDD first, 1 ms AVDD ramp) | READY after the search, 1.164 to 1.236 V | READY after the search, 1.2042 V | | | powerup_slow |
| slow_ramp_cold_vref, slow_ramp_cold_residual (1 ms ramps, AVDD 3.6 V) | 1.164 to 1.236 V, at most 0.8 mV | | 1.2071 V, 0.293 mV | | powerup_slow |

The ranges of the start-up block's eight samples in brackets come from the .ci/run of commit
2c0eb2d, the first with the core out of that block's bench, where all eight ran through. In the run
of commit 72c6bb6 four of them had stopped with 'Timestep too small' at the bias npn. The 64
powerups of `make mismatch64` in the datasheet's run show that
vref_held_in_cal and vref_cal_excursion, which are judged on the nominal runs, reach up to 115 mV on
mismatch samples (doc/datasheet.rst, Open items).

## Behavioural model

model/bgr_model.sv is a real-number SystemVerilog model of the macro around the real bgr_cal. With
the loop closed the op-amp holds the core at X - Y = e, the sum of its own offset VOS and the DAC's
offset at the code, and the core turns that into

VREF = Vbal(T) + G(T) e(code, T) + S (AVDD - AVDD0)

(Bandgap References, sections Bandgap Reference and Op Amp Offset and Output Impedance). While CAL
is high VREF holds its value, as the keeper holds it, and the latch fires on STB with CMP high when
the comparator-mode e, with the half step on, is negative. The model gives READY from REL and the
clock through bgr_cal. It does not model the settling of VREF, the supply monitors or the start-up,
so REL is one of its inputs.

Its parameters are never typed in. The model bench (benches/model.py) makes them at its corner from
block runs, on twelve temperatures from -40 to 125 C:

| Parameter | Block run |
|---|---|
| Vbal(T), VREF at which X equals Y, and G(T), dVREF/d(X - Y) from X - Y at plus and minus 1 mV | the core with VREF forced and x and y loaded by the switches (benches/model_core.sp) |
| e(code, T) with the half step off and on, at all 64 codes | the op-amp with its bias and DAC, VREF forced at Vbal, a servo moving INN until OUT sits at VREF (benches/model_opamp.sp) |
| S, the line term | the same op-amp run with AVDD 0.1 V above and below the corner's |

The bench then powers the model up at 27 C in Icarus, holds the code over the twelve temperatures,
and simulates the transistors over the same sweep at that code (benches/tc_sweep.sp), which gives
model_match. It also runs the search through the model over offsets from -15 to 15 mV, 0.05 mV
apart, at -40, 27 and 125 C, which gives residual_offset_model. That span is five times the sigma
of the offset before calibration on the 64 samples of `make mismatch64` (2.94 mV, in the run of the
datasheet). `make model-records` runs every code and offsets 10 uV apart over the DAC's
range on the parameters of the bench at tt (doc/long_runs.rst).

## Calibration logic

rtl/bgr_cal.sv has a self-checking testbench (tests/logic/bgr_cal_tb.sv) around the model with the
parameters of the model bench at tt (tests/cases/model_params_tt.txt). It covers offsets of both
signs and beyond both ends of the DAC's range, REL falling in the middle of a search, and a clock
that starts late, and checks the code of every case, the residual, the strobes (only in comparator
mode with EQ low, six a search) and READY, which rises on the 32nd clock after REL. A reset test
(tests/logic/bgr_cal_reset_tb.sv) takes REL low at every quarter clock of a power-up and counts
unknown outputs at every edge after it, on the RTL and on the netlist from Yosys. `make logic-bench`
runs both.

flow/run_flow.sh takes bgr_cal through the kit's stock OpenROAD flow on sg13g2_stdcell, timed at a
100 ns period (the clock is 1 MHz), then times the routed design at the slow corner (1.08 V, 125 C)
for setup and at the fast corner (1.32 V, -40 C) for hold with a 5 % derate, one corner at a time.
The routed logic has 171 cells (25 flip-flops) in 2513 um2 of cell area on a 150 by 150 um die,
with no routing violation (`make flow`, build/flow).

## Drawn blocks

The three blocks that set the reference's matching are drawn by short klayout.db scripts in
layout/ (`make layout` writes build/gds/). Each has a configuration of kind analog in signoff/,
which checks it with the kit's DRC deck and LVS, extracts it, and simulates one row on the
extracted netlist at the three corners. The figures below come from `signoff run` on each
configuration in CI on a clean clone of commit 2dd5c6b; the .ci/run of commit 3351e2e passed all
three again with the same drawings. The bgr_core row comes from `signoff run signoff/bgr_core.toml`
on commit 946405f, outside CI, after Ra and Rb were interleaved (doc/design_notes.rst). The trim_dac row
comes from `signoff run signoff/trim_dac.toml` outside CI on the drawing of 3u by 12u fingers, in
the commit that took them (doc/design_notes.rst, uneven DAC steps).

| Block | Area | Row | Limit | tt | ss_cold | ff_hot | Picture |
|---|---|---|---|---|---|---|---|
| bgr_core (24 and 192 npn units in common centroid with a ring of 64 dummies; R1 to R3 interleaved in one row of rppd segments, Ra and Rb in one bank, both with end dummies) | 26377 um2 | vref_balance (VREF at which X equals Y) | 1.188 to 1.21 V | 1.2002 V | 1.2030 V | 1.1948 V | doc/bgr_core.png |
| ota_pair (ABBA rows with end dummies) | 1977 um2 | input_capacitance | at most 650 fF | 570 fF | 566 fF | 590 fF | doc/ota_pair.png |
| trim_dac (3u by 12u unit fingers in point-symmetric pairs, 5 rows of 40, dummy ring) | 32294 um2 | step_linearity (DNL) | at most 0.25 LSB | 0.046 LSB | 0.039 LSB | 0.055 LSB | doc/trim_dac.png |

The reference loop's rejection and stability are judged with the three blocks extracted in
signoff/bgr_loop.toml, which runs the psrr and stb benches at the three corners. The bias generator,
start-up block, switches, latch and level shifters are not drawn and come from their schematics there,
so its two rows stay open (signoff/pending). `signoff run signoff/bgr_loop.toml` on commit 43b8882
gave:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| psrr_1k_extracted | at least 45 dB | 70.5 dB | 69.3 dB | 71.5 dB |
| phase_margin_extracted (10 pF) | at least 50 deg | 65.0 deg | 66.7 deg | 62.0 deg |

Every configuration passes DRC with no error and LVS with a match. checks/own_rules.py measures
LU.b and the wide-metal spacing rules on each drawn block as well (`make own-rules`, part of
`make test`). Two layout slips of bgr_core (a short Ra chain, caught by LVS, and a dummy column
wired into Q2, caught by vref_balance) and a Miller capacitor typed a tenth of its length (caught by
phase_margin in signoff/bgr.toml) are planted as faults, and so are the DAC's bit 3 sink typed
at the size of bit 2 (caught by residual_offset_model) and the trial bit kept on CMP rather than its
inverse (caught by logic_bench).

## Running

The tools are ngspice 45, Icarus Verilog 13, Yosys with read_slang, KLayout's Python module,
Python 3 and the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`). `signoff` is the project's
sign-off tool and must be on the PATH. It is a tool that the project needs, not part of it. Only a
last line of `SIGNOFF PASS` from `signoff run` is a sign-off. A last line of `SIGNOFF OPEN` means
that all that failed is on the pending list.

Build the logic, check the generated core netlist, draw the three blocks and run one power-up at
typical, which prints VREF, the READY time, the code and the offsets before and after calibration:

```
make
make powerup
```

Run the tests, which are the unit tests of the measurement scripts and of the own rule check, the
own rule check on every drawn block, and `signoff run` on every configuration in `signoff/`, side
by side with each one's output printed when all have ended, followed by the pending list:

```
make test
```

`.ci/run` installs what is missing, builds everything from source and runs `make test`. It
fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`. On a clean clone of commit 2c0eb2d on eight cores the
whole of it took 78.9 minutes, 75 of them (4519 s) the spec checks of signoff/bgr.toml, with the
other configurations run beside them. That is over the 75 minutes that it is held to and the 60
that the model's issue asked for, and under the 120 that CI allows (doc/design_notes.rst, run
time).

The two slow power-ups of the sign-off run can also be run alone: `make powerup-slow` (both rails
on 1 ms ramps at ss, -40 C, AVDD 3.6 V and DVDD 1.08 V) and `make powerup-avdd-late` (DVDD and the
clock present, AVDD on a 1 ms ramp, at tt). Runs too long for CI have targets of their own, whose
results are recorded in doc/long_runs.rst: `make crossings` (each block's bench at the crossings of
the ranges), `make late-supplies` (DVDD or the clock 20 us late) and `make mismatch64` (64 powerups
at tt and 27 C). `make flow` runs the OpenROAD flow of the logic, `make logic-bench` its testbench
and reset test, and `make model-records` the model over every code and offset. `make pictures` draws the layout pictures in doc/. `make extracted` writes a reduction of each drawn
block's extraction for the whole-circuit benches (layout/reduce.py), which signoff/bgr.toml does not
use yet (signoff/pending, layout).

## Documents

- doc/datasheet.rst: the datasheet, with pins, operating conditions, electrical characteristics,
  typical curves (drawn by doc/plots.py, `make plots`) and the power-up sequence.
- doc/design_review.rst: the reviews of the plan and of later changes, with the fix and the
  covering row of each finding.
- doc/design_notes.rst: the failures met in design, with cause and fix, and the run times.
- doc/long_runs.rst: the results of the runs outside CI.
