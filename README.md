# bracketref

bracketref is a self-calibrating 1.2 V bandgap reference for a power-management chip on IHP
SG13G2. It runs from a 2.7 to 3.6 V analog supply (AVDD) over -40 to 125 C, and its calibration
logic runs from the chip's always-on 1.2 V rail (DVDD). At every power-up it measures the offset
of its own op-amp, with the op-amp as the preamplifier of a StrongARM latch and a 6-bit binary
search, and trims the offset away with a current DAC in the op-amp's first stage. The loop then
closes and READY rises.

Every analog block is a hand-written SPICE subcircuit on sg13_hv MOS, npn13G2, rppd, rhigh and
cap_cmim. The logic is synthesisable SystemVerilog and runs inside the transistor benches
through ngspice's d_cosim on Icarus Verilog.

## Block diagram

```
 AVDD ──┬─────────────────────────────────────────────────────────────┐
        │                                                             │
      bias ──IB, IZ──► opamp (ota_pair, trim_dac) ──VOA──► calsw ──► VREF ──► bgr_core
        │  ──IK, IS──────────────────────────────────────► calsw      │       (Ra, Rb, R1..R3,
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
| PTAT core | spice/bgr_core.spice (typed out by spice/gen_bgr_core.py) | VREF X Y VSS |
| Input pair | spice/ota_pair.spice | INP INN S D1 D2 VDD |
| Trim DAC | spice/trim_dac.spice | D1 D2 IZ T0..T5 T0B..T5B H HB VDD VSS |
| Op-amp (hierarchy) | spice/opamp.spice | INP INN OUT IB IZ CAL CALB EQ EQB T0..T5 T0B..T5B VDD VSS |
| Bias | spice/bias.spice | IB IZ IK IS IBS VDD VSS |
| Start-up | spice/startup.spice | VREF IBS DVDD CAL REL VDD VSS |
| Calibration switches | spice/calsw.spice | X Y VOA VREF INP INN IK IS CAL CALB VDD VSS |
| Latch | spice/latch.spice | INP INN STB Q VDD VSS |
| Level shifters | spice/lvlup.spice, spice/lvldn.spice | A Y YB VDDL VDDH VSS |
| Analog top (hierarchy) | spice/bgr_ana.spice | AVDD DVDD VSS VREF REL CMP TRIM0..5 CAL EQ STB |
| Calibration logic | rtl/bgr_cal.sv | CLK REL CMP TRIM[5:0] CAL EQ STB READY |

## Results

The figures come from the full sign-off run of `signoff run signoff/bgr.toml` on the schematic
(transistors with estimated wire loads). The corners are tt (AVDD 3.3 V, DVDD 1.2 V, 27 C),
ss_cold (2.7 V, 1.08 V, -40 C) and ff_hot (3.6 V, 1.32 V, 125 C). Where a row has mismatch samples
or temperatures, the worst value over them is given. A figure in bold misses its limit and is
listed in `signoff/pending`, together with every part not built yet.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| function_typical, function_corners (VREF after calibration) | 1.164 to 1.236 V | 1.2039 V | 1.2144 V | 1.1983 V | powerup |
| vref_initial (mismatch samples, 27 C) | 1.164 to 1.236 V | 1.1992 to 1.2156 V | 1.2096 to 1.2275 V | 1.1924 to 1.2119 V | powerup |
| offset_residual (8 samples, -40, 27, 125 C) | at most 0.8 mV | **1.050 mV** | **1.091 mV** | 0.788 mV | powerup |
| ready_time | at most 50 us | 34.5 us | 36.5 us | 33.5 us | powerup |
| ready_settled | at most 2 mV | 0.0 mV | 0.0 mV | 0.0 mV | powerup |
| supply_current | at most 60 uA | 39.2 uA | | | powerup |
| vref_tc (8 samples, 4 of 24 runs gave no value) | at most 100 ppm/C | 42.2 ppm/C | 65.8 ppm/C | 39.5 ppm/C | tc |
| vref_tc_typical (stretch) | at most 40 ppm/C | 9.87 ppm/C | | | tc |
| dac_lsb (-40, 27, 125 C) | at most 1.0 mV | 0.831 mV | **1.066 mV** | 0.824 mV | dac |
| dac_range (smaller side) | four sigma of the offset | 17.9 mV | | | dac |
| psrr_1k | at least 45 dB | 71.2 dB | 69.9 dB | 72.2 dB | psrr |
| phase_margin (10 pF) | at least 50 deg | 68.2 deg | 69.7 deg | 65.5 deg | stb |
| startup_slow_ramp (1 ms ramp) | 1.164 to 1.236 V | 1.2039 V | 1.2068 V | 1.1983 V | startup |

The rows of the project's own configuration, from the design review, are:

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| rel_steady (falls of REL in a powerup) | 0 | 0 | 0 | 0 | powerup |
| vref_held_in_cal (VREF drop with the loop open) | at most 50 mV | 6.7 mV | 18.3 mV | 8.9 mV | powerup |
| cmp_matches_loop | at most 0.1 mV | **0.709 mV** | **0.812 mV** | **0.584 mV** | dac_cmp |
| dac_lsb_drift | at most 1 % | **2.37 %** | **16.8 %** | **8.2 %** | dac_cmp |
| loop_gain_1k | at least 55 dB | 57.7 dB | 56.4 dB | 58.0 dB | stb |
| loop_crossover | at least 0.7 MHz | 0.83 MHz | **0.672 MHz** | 1.01 MHz | stb |
| rel_low_at_2v3 | at most 0.2 V | 0.0 V | 0.0 V | 0.0 V | startup |
| avdd_monitor_rise, _mismatch | 2.3 to 2.7 V | **not measured** (2.427 to 2.569 V on 4 samples) | 2.572 V | 2.479 V | startup_block |
| avdd_monitor_fall, _mismatch | 2.3 to 2.7 V | **not measured** (2.331 to 2.466 V on 4 samples) | 2.471 V | 2.386 V | startup_block |
| dvdd_good_rise, _mismatch | at most 1.06 V | **not measured** (0.953 to 1.006 V on 4 samples) | 1.002 V | 0.976 V | startup_block |
| dvdd_good_fall, _mismatch | at least 0.92 V | **0.912 V** (sample 8) | 0.957 V | 0.938 V | startup_block |
| dvdd_good_fall_high_avdd (AVDD 3.6 V) | at least 0.92 V | | 0.968 V | | startup_block |
| shifter_floor (AVDD 2.7 and 3.6 V) | at most 0.9 V | 0.76 V | 0.86 V | 0.60 V | lvl_cross |
| rel_low_avdd_ramp (logic-side REL) | at most 0.3 V | **not measured** | 0.0 V | 0.0 V | startup_block |
| avdd_late_ready, avdd_late_vref (DVDD first, 1 ms AVDD ramp) | READY after the search, 1.164 to 1.236 V | READY at 798.5 us after the search, 1.2039 V | | | powerup_slow |

At tt the nominal run of startup_block and four of its eight mismatch samples stopped with 'Timestep
too small' at a core npn13G2, so their rows are not measured. The rows of the slow-ramp powerup at
ss_cold and 3.6 V released REL at 1.009 V of DVDD and gave VREF of 1.2142 V and a residual of
**0.865 mV** (slow_ramp_cold_vref,
slow_ramp_cold_residual).

On one mismatch sample at tt and 27 C the offset before calibration was -4.05 mV and the
residual after it 0.47 mV (code 26, VREF 1.2156 V). Over the 16 samples at tt the code ran from
26 to 40, and the offset before calibration had a sigma of 2.79 mV.

## Running

The tools are ngspice 45, Icarus Verilog 13, Yosys with read_slang, Python 3 and the IHP SG13G2
kit under `PDK_ROOT` (default `/opt/pdk`). `signoff` is the project's sign-off tool and must be on
the PATH. It is a tool that the project needs, not part of it. Only a last line of
`SIGNOFF PASS` from `signoff run` is a sign-off. A last line of `SIGNOFF OPEN` means that all
that failed is on the pending list.

Build the logic, check the generated core netlist and run one power-up at typical, which prints
VREF, the READY time, the code and the offsets before and after calibration:

```
make
make powerup
```

Run the tests, which are the unit tests of the measurement scripts and `signoff run` on every
configuration in `signoff/`, followed by the pending list:

```
make test
```

`.ci/run` installs what is missing, builds everything from source and runs `make test`. It
fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`. The whole sign-off run takes about 75 minutes on
eight cores.

The two slow power-ups of the sign-off run can also be run alone: `make powerup-slow` (both rails
on 1 ms ramps at ss, -40 C, AVDD 3.6 V and DVDD 1.08 V) and `make powerup-avdd-late` (DVDD and the
clock present, AVDD on a 1 ms ramp, at tt).

## Documents

- doc/design_review.rst: the review of the plan, with the fix and the covering row of each finding.
- doc/design_notes.rst: the failures met in design, with cause and fix, and the run times.
