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

Every figure below comes from the schematic (transistors with estimated wire loads) at the
typical corner (tt, AVDD 3.3 V, DVDD 1.2 V, 27 C), run by `signoff sim signoff/bgr.toml BENCH
--corner tt --samples 0`, which prints all that a bench prints. The rows that are not met yet,
and every part not built yet, are listed in `signoff/pending`.

RESULTS_TABLE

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
fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

Longer runs are make targets outside CI: `make powerup-slow` (both rails on 1 ms ramps at ss,
-40 C, AVDD 3.6 V and DVDD 1.08 V) and `make powerup-avdd-late` (DVDD and the clock present, AVDD
on a 1 ms ramp, at tt). Their last results are recorded in doc/design_notes.rst.

## Documents

- doc/design_review.rst: the review of the plan, with the fix and the covering row of each finding.
- doc/design_notes.rst: the failures met in design, with cause and fix, and the run times.
