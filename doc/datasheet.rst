bracketref datasheet
====================

bracketref is a 1.2 V bandgap reference macro on IHP SG13G2 that trims its own op-amp offset at
every power-up. A PTAT core of 24 and 192 npn13G2 units with an rppd divider sets VREF, and a
two-stage op-amp holds the core's taps X and Y equal. While CAL is high the output switch is open,
the op-amp serves as the preamplifier of a StrongARM latch, and a 6-bit binary search sets a
current DAC in the op-amp's first stage to the code nearest zero offset. The loop then closes and
READY rises. The macro is made of the analog top bgr_ana on the analog supply AVDD (2.7 to 3.6 V)
and the calibration logic bgr_cal on the chip's always-on 1.2 V rail DVDD, clocked at 1 MHz.

The analog blocks are SPICE subcircuits on sg13_hv MOS, npn13G2, rppd, rhigh and cap_cmim, and
the logic is synthesisable SystemVerilog. Every figure below comes from simulation, and each names
its run in the table of runs (section Runs).

Pins
----

The integrator connects AVDD, DVDD, VSS, VREF, CLK and READY. REL, CMP, TRIM0 to TRIM5, CAL,
EQ and STB join bgr_ana to bgr_cal and are connected to nothing else.

.. list-table::
   :header-rows: 1
   :widths: 14 12 10 10 54

   * - Pin
     - Block
     - Direction
     - Domain
     - Description
   * - AVDD
     - bgr_ana
     - supply
     - AVDD
     - Analog supply, 2.7 to 3.6 V.
   * - DVDD
     - bgr_ana, bgr_cal
     - supply
     - DVDD
     - Logic supply, 1.08 to 1.32 V. Feeds the logic and the low side of the level shifters, and
       is sensed by the DVDD-good detector on the AVDD side.
   * - VSS
     - bgr_ana, bgr_cal
     - ground
     - both
     - Common ground of both domains.
   * - VREF
     - bgr_ana
     - output
     - AVDD
     - Reference output, 1.2 V. Valid while READY is high, unless VREF has been pulled down from
       outside since READY rose (section Load on VREF).
   * - REL
     - bgr_ana to bgr_cal
     - output
     - DVDD
     - Release. High while the bias generator runs, AVDD is above the monitor's threshold and
       DVDD is good. Low clears the logic at once.
   * - CMP
     - bgr_ana to bgr_cal
     - output
     - DVDD
     - Latch decision. High when VREF reads high at the trial code.
   * - TRIM0 to TRIM5
     - bgr_cal to bgr_ana
     - input
     - DVDD
     - Trim code, TRIM0 the least significant bit. Mid-scale (32) after a reset.
   * - CAL
     - bgr_cal to bgr_ana
     - input
     - DVDD
     - High during the search. Opens the output switch, moves the op-amp's inverting input from
       Y to X, so that both inputs sit on X, and turns on the half-step unit.
   * - EQ
     - bgr_cal to bgr_ana
     - input
     - DVDD
     - Ties the first stage's output D1 to the op-amp output, for the first clock of each bit
       and for the park clock.
   * - STB
     - bgr_cal to bgr_ana
     - input
     - DVDD
     - Fires the latch at the falling edge of the third clock of each bit.
   * - CLK
     - bgr_cal
     - input
     - DVDD
     - Clock, 1 MHz.
   * - READY
     - bgr_cal
     - output
     - DVDD
     - High once the calibrated loop has closed and settled. VREF is valid while READY is high,
       unless VREF has been pulled down from outside since READY rose (section Load on VREF).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - AVDD
     - 2.7
     - 3.3
     - 3.6
     - V
   * - DVDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - CLK frequency
     -
     - 1
     -
     - MHz
   * - Load capacitance on VREF
     -
     - 10
     -
     - pF

The clock in every bench had a 50 % duty cycle and 2 ns edges. Other clock frequencies and VREF
loads were not simulated (section Load on VREF).

Electrical characteristics
--------------------------

The corners are those of the sign-off configuration:

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Passives and npn
     - AVDD
     - DVDD
     - Temperature
   * - tt
     - tt
     - typical
     - 3.3 V
     - 1.2 V
     - 27 C
   * - ss_cold
     - ss
     - wcs
     - 2.7 V
     - 1.08 V
     - -40 C
   * - ff_hot
     - ff
     - bcs
     - 3.6 V
     - 1.32 V
     - 125 C

Min and max are the lowest and highest values over the corners or samples of the named run. Typ is
the value at tt, or the mean where the row is taken over mismatch samples. They are simulated
figures, not tested limits. The limit is the bar that the sign-off holds the row to. All figures in
this table come from the schematics, except the two rows marked extracted, which come from the three
drawn blocks extracted and the other blocks from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 22 24 8 8 8 7 13 10

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Run
   * - VREF after calibration
     - three corners, READY high
     - 1.1986
     - 1.2042
     - 1.2072
     - V
     - 1.164 to 1.236
     - E, F
   * - VREF after calibration, mismatch
     - tt, 27 C, 64 samples
     - 1.1832
     - 1.2009
     - 1.2127
     - V
     - 1.164 to 1.236
     - J
   * - VREF after calibration, mismatch
     - three corners, 27 C, 8 samples each
     - 1.1937
     -
     - 1.2277
     - V
     - 1.164 to 1.236
     - B
   * - Initial accuracy, one sigma
     - tt, 27 C, 64 samples
     -
     - 0.53
     -
     - %
     -
     - J
   * - Temperature coefficient (box, -40 to 125 C, code held from 27 C)
     - three corners
     - 6.8
     - 11.9
     - 30.5
     - ppm/C
     - at most 100
     - G
   * - Temperature coefficient, mismatch
     - three corners, 8 samples each
     - 4.3
     -
     - 94.4
     - ppm/C
     - at most 100
     - B
   * - Residual offset after calibration
     - tt, 27 C, 64 samples
     - 0.005
     - 0.163
     - 0.393
     - mV
     - at most 0.8
     - J
   * - Residual offset after calibration
     - three corners, -40, 27 and 125 C, 8 samples each
     - 0.0007
     -
     - 0.439
     - mV
     - at most 0.8
     - B
   * - Offset before calibration, one sigma
     - tt, 27 C, 64 samples
     -
     - 2.94
     -
     - mV
     -
     - J
   * - Calibrated code
     - tt, 27 C, 64 samples
     - 20
     - 32.3
     - 44
     -
     -
     - J
   * - Calibrated code
     - three corners
     - 32
     - 32
     - 32
     -
     -
     - E, F
   * - DAC step, mean, referred to the op-amp input
     - tt, -40, 27 and 125 C
     - 0.596
     - 0.598
     - 0.604
     - mV
     -
     - I
   * - DAC step, largest, referred to the op-amp input
     - tt, -40, 27 and 125 C
     - 0.633
     - 0.633
     - 0.648
     - mV
     - at most 1.0
     - I
   * - DAC range, smaller side
     - tt, 27 C
     -
     - 18.6
     -
     - mV
     - four sigma of the offset
     - I
   * - PSRR, AVDD to VREF, 1 kHz
     - three corners, code 32
     - 69.7
     - 71.0
     - 72.0
     - dB
     - at least 45
     - H
   * - PSRR, AVDD to VREF, 1 kHz, extracted
     - three corners, code 32
     - 69.3
     - 70.5
     - 71.5
     - dB
     - at least 45
     - D
   * - PSRR, AVDD to VREF, 100 kHz
     - three corners, code 32
     - 30.0
     - 31.3
     - 32.2
     - dB
     -
     - H
   * - PSRR, AVDD to VREF, lowest from 10 Hz to 100 MHz
     - three corners, code 32
     - 10.0
     - 11.0
     - 11.8
     - dB
     -
     - H
   * - Phase margin
     - three corners, 10 pF on VREF
     - 62.1
     - 65.7
     - 68.2
     - deg
     - at least 50
     - H
   * - Phase margin, extracted
     - three corners, 10 pF on VREF
     - 62.0
     - 65.0
     - 66.7
     - deg
     - at least 50
     - D
   * - Loop gain, 1 kHz
     - three corners, 10 pF on VREF
     - 57.5
     - 58.6
     - 58.6
     - dB
     - at least 55
     - H
   * - Loop crossover
     - three corners, 10 pF on VREF
     - 0.77
     - 0.93
     - 1.12
     - MHz
     - at least 0.7
     - H
   * - READY time, from the start of a 10 us ramp of both supplies
     - three corners
     - 40.5
     - 41.5
     - 44.5
     - us
     - at most 50
     - E, F
   * - VREF at the rise of READY, against its final value
     - three corners
     -
     - 0.0
     - 0.0
     - mV
     - at most 2
     - E, F
   * - VREF excursion while CAL is high and 2 us after
     - three corners
     - 14.2
     - 14.2
     - 20.8
     - mV
     - at most 50
     - E, F
   * - VREF excursion while CAL is high and 2 us after, mismatch
     - tt, 27 C, 64 samples
     - 15.6
     - 61.8
     - 115.0
     - mV
     - at most 50, judged at the nominal runs
     - J
   * - Supply current, AVDD and DVDD, after READY
     - three corners, calibration logic excluded
     - 28.4
     - 38.9
     - 55.3
     - uA
     - at most 60 at tt
     - E, F
   * - AVDD monitor, rising threshold
     - three corners, 1 ms AVDD ramp
     - 2.492
     - 2.580
     - 2.609
     - V
     - 2.3 to 2.7
     - K
   * - AVDD monitor, falling threshold
     - three corners, 1 ms AVDD ramp
     - 2.400
     - 2.481
     - 2.509
     - V
     - 2.3 to 2.7
     - K
   * - DVDD-good, rising threshold
     - three corners, 1 ms DVDD ramp
     - 0.978
     - 1.012
     - 1.023
     - V
     - at most 1.06
     - K
   * - DVDD-good, falling threshold
     - three corners, 1 ms DVDD ramp
     - 0.940
     - 0.969
     - 0.977
     - V
     - at least 0.92
     - K

The DAC range of 18.6 mV is 6.3 times the sigma of the offset before calibration in run J, where
that offset ran from -8.25 to 7.68 mV and READY rose at 41.504 to 41.505 us on every sample. The
supply current leaves out the calibration logic's own current. In the benches the logic runs in
Icarus Verilog through ngspice's d_cosim and draws nothing from DVDD, so the 1.2 nA that DVDD
carried in run E is that of the level shifters and the kit buffers at the logic's ports.

The AVDD monitor's hysteresis is 92 to 100 mV and the DVDD-good detector's 38 to 45 mV over the
corners, and with AVDD at 3.6 V at ss_cold DVDD-good rose at 1.027 V and fell at 0.980 V (run K). On
the eight mismatch samples at tt the start-up block's thresholds lay within their limits (run L),
with AVDD rising at 2.519 to 2.600 V and falling at 2.421 to 2.500 V, and DVDD-good rising at 0.989
to 1.016 V and falling at 0.947 to 0.973 V.

Runs
~~~~

Runs E to K were made for this datasheet on commit 9adffcc, each with ``--out`` in a folder of its
own under build/plots (run J under build/longruns). Runs A, B and D predate two changes to the
circuit, the keeper current fed into VREF at all times (commit 72a8303) and the DAC's 3u by 12u
fingers with retuned bias (commit 50e9ec9), which also moved the mismatch draws. Their figures
therefore belong to the earlier circuit. The drawings judged in run C are those of commit 9adffcc.
In the .ci/run of commit a010f29, whose circuit is that of commit 9adffcc, every row of the sign-off
configuration was met except those on the pending list (section Open items), but its figures were
not recorded. The circuit and the decks of the benches of runs E to K are unchanged up to commit
72c6bb6, whose .ci/run on a clean clone gave the same figures for the rows that it shares with runs
E to I (README, Results).

.. list-table::
   :header-rows: 1
   :widths: 6 72 22

   * - Run
     - Command and commit
     - Netlist
   * - A
     - ``signoff run signoff/bgr.toml`` in the .ci/run of commit 3351e2e on a clean clone
     - schematic
   * - B
     - the .ci/run of commit 9317c9a on a clean clone
     - schematic
   * - C
     - ``signoff run signoff/bgr_core.toml`` on commit 946405f, ``signoff run signoff/ota_pair.toml``
       in CI on a clean clone of commit 2dd5c6b, and ``signoff run signoff/trim_dac.toml`` on commit
       50e9ec9, which took the 3u by 12u fingers
     - extracted
   * - D
     - ``signoff run signoff/bgr_loop.toml`` on commit 43b8882
     - bgr_core, ota_pair and trim_dac extracted, the other blocks schematic
   * - E
     - signoff sim powerup at tt on commit 9adffcc
     - schematic
   * - F
     - signoff sim powerup at ss_cold and ff_hot on commit 9adffcc
     - schematic
   * - G
     - signoff sim tc at tt, at ss_cold and at ff_hot on commit 9adffcc (one run each)
     - schematic
   * - H
     - signoff sim psrr stb at tt, ss_cold and ff_hot on commit 9adffcc
     - schematic
   * - I
     - signoff sim dac at tt, -40, 27 and 125 C, on commit 9adffcc
     - schematic
   * - J
     - ``signoff sim signoff/bgr.toml powerup --corner tt --samples 64 --at temp=27 -j 2 --out
       build/longruns/mismatch64`` (the command of ``make mismatch64``, held to two runs at a time),
       64 samples and the nominal run, on commit 9adffcc
     - schematic
   * - K
     - signoff sim startup_block at tt, ss_cold and ff_hot on commit 9adffcc
     - schematic
   * - L
     - the .ci/run of commit 2c0eb2d on a clean clone (startup_block at tt, 8 samples), the first
       with the core out of the start-up block's bench
     - schematic

Typical characteristics
-----------------------

The plots are drawn by doc/plots.py (``make plots``) from the runs named in their captions.

.. figure:: tc_plot.png

   VREF against temperature with the code held from a power-up at 27 C, at each corner's process,
   passives and supplies, on the schematics (run G). The points are those of the bench's two sweeps
   from 20 C.

.. figure:: psrr_plot.png

   Rejection from AVDD to VREF at code 32 with 10 pF on VREF, on the schematics (run H).

.. figure:: stb_plot.png

   Loop gain and phase of the reference loop, broken at VREF with 10 pF, on the schematics (run H).

.. figure:: vref_histogram.png

   VREF after calibration on 64 mismatch samples at tt and 27 C, on the schematics (run J).

.. figure:: residual_histogram.png

   Magnitude of the residual op-amp offset after calibration on the same 64 samples, on the
   schematics (run J).

Power-up and READY
------------------

REL rises when the bias generator runs, AVDD is above the monitor's rising threshold and DVDD is
above its DVDD-good threshold. REL is never taken from VREF. The logic passes REL through a
two-stage synchronizer and holds mid-scale with the loop closed for four clocks. It then raises CAL
and EQ and searches the six bits from TRIM5 down, three clocks a bit: the trial code is applied
under EQ, the first stage integrates the residual for a clock and a half, and STB fires the latch at
the falling edge of the third clock. After the last bit EQ parks the op-amp output for one clock and
CAL falls. The loop then closes, first through a weak switch and about 0.8 us later through the
strong one, and READY rises six clocks after CAL falls.

.. list-table::
   :header-rows: 1

   * - Event at tt (run E)
     - Time from the start of the ramp
   * - both supplies reach their final value (10 us ramp)
     - 10.0 us
   * - REL rises
     - 10.27 us
   * - CAL rises, search starts at code 32
     - 16.50 us
   * - CAL falls, loop closes at code 32
     - 35.50 us
   * - READY rises
     - 41.50 us

READY follows the rise of CAL by 25 clocks at every corner, and the rise of REL by 31.2 to 31.7 us,
depending on where REL rises between clock edges. At ss_cold REL rose at 12.87 us and READY at
44.50 us, and at ff_hot at 8.76 and 40.50 us (run F).

.. figure:: powerup_plot.png

   Power-up at tt on a 10 us ramp of both supplies, with 10 pF on VREF, on the schematics (run E,
   simulated again with its waveforms written out). The middle panel gives VREF against its final
   value, and the bottom panel the logic levels of REL, CAL and READY, drawn apart.

VREF is not valid until READY rises. As the core starts, VREF overshoots to 1.43 V (8.0 us at tt,
run E) before the loop takes hold. While CAL is high the output switch is open and VREF is held by
the keeper current and its load capacitance alone. In that time and the 2 us after it, VREF moved by
up to 14.2 mV at tt, 18.0 mV at ss_cold and 20.8 mV at ff_hot (runs E and F). On the 64 mismatch
samples at tt and 27 C it moved by 15.6 to 115.0 mV, and by more than 50 mV on 49 samples, on 41 of
which the largest swing came in the 2 us after CAL fell, as the loop closed (run J). The drop while
the loop was open exceeded 50 mV on 10 samples. On every sample VREF lay within 0.001 mV of its
final value when READY rose. Any circuit that uses VREF must wait for READY.

If REL falls, because AVDD drops below the monitor's falling threshold or DVDD below its DVDD-good
falling threshold, the logic is cleared at once: TRIM returns to 32, and CAL, EQ and READY go low.
The loop then runs uncalibrated at mid-scale until REL rises again, and a new search follows. REL
did not fall in any powerup at the three corners (row rel_steady, runs A, E and F).

Power-up order
~~~~~~~~~~~~~~

The chip brings up DVDD and the clock before AVDD. With both present and AVDD on a 1 ms ramp at tt,
READY rose after the search and VREF settled at 1.2039 V (rows avdd_late_ready and avdd_late_vref,
run A). REL stays low while AVDD is absent, because the level-down shifter of REL is a NAND of its
input and AVDD. On AVDD ramps of 20, 50, 100 and 300 us with DVDD present, the logic-side REL stayed
under 0.3 V while AVDD was below 2.3 V and rose exactly once at every corner (rows
rel_low_mid_ramps and rel_once_mid_ramps, signoff sim startup_ramps at tt, ss_cold and ff_hot on
commit 8902446).

The other orders work as well. With DVDD 20 us after AVDD, or the clock 20 us after both supplies,
a powerup at tt reached code 32 and 1.2039 V, with READY at 61.5 and 51.5 us (``make
late-supplies`` on commit 1ae1dbf, Long runs, section Late supplies). With both rails on 1 ms ramps
at ss, -40 C, AVDD 3.6 V and DVDD 1.08 V, VREF settled at 1.2068 V with a residual of 0.284 mV (rows
slow_ramp_cold_vref and slow_ramp_cold_residual, run A).

Load on VREF
------------

Every bench loads VREF with 10 pF to ground and draws no dc current from it, and the stability rows
hold for that load. VREF is meant to drive high-impedance inputs. A dc load current, a resistive
load and other capacitances were not simulated. Note that the output switch is open while CAL is
high, so a load current would discharge the VREF node during the search.

VREF must not be pulled down from outside after READY. A short of VREF to ground after READY
fails: at ss_cold and on most mismatch samples at tt, VREF stays near ground and READY stays high.

Calibration logic
-----------------

bgr_cal was placed and routed in the kit's stock OpenROAD flow on sg13g2_stdcell, timed at a 100 ns
clock period, a tenth of the period in use. The routed design was then timed for setup at the slow
corner (1.08 V, 125 C) and for hold at the fast corner (1.32 V, -40 C), each with a 5 % derate (bash
flow/run_flow.sh as the flow bench of the .ci/run of commit 72c6bb6 on a clean clone, with the same
figures as the first runs of the script).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Cell area of the routed design
     - 2512.9 um2
   * - Die
     - 150 by 150 um
   * - Cells
     - 171, of which 25 are flip-flops
   * - Routing violations
     - 0
   * - Worst setup slack, slow corner
     - 29.09 ns
   * - Worst hold slack, fast corner
     - 0.125 ns

Drawn blocks
------------

The three blocks that set the reference's matching are drawn. Each passes the kit's DRC deck with no
error and LVS with a match, and holds its own row on its extracted netlist at the three corners
(run C). The bias generator, start-up block, calibration switches, latch and level shifters are not
drawn yet, so the area of the whole macro is not known.

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
     - Area
     - Row on the extracted netlist
   * - bgr_core
     - 24 and 192 npn units in common centroid with a ring of 64 dummies, R1 to R3 interleaved in
       one row of rppd segments, Ra and Rb in one bank, both with end dummies
     - 26377 um2
     - VREF at which X equals Y, 1.1948 to 1.2030 V (limit 1.188 to 1.21 V)
   * - ota_pair
     - ABBA rows with end dummies
     - 1977 um2
     - input capacitance, 566 to 590 fF (limit at most 650 fF)
   * - trim_dac
     - 3u by 12u unit fingers in point-symmetric pairs, 5 rows of 40, dummy ring
     - 32294 um2
     - DNL, 0.039 to 0.055 LSB (limit at most 0.25 LSB)

.. figure:: bgr_core.png

   The drawn core, bgr_core (drawn by the project's layout picture target, ``make pictures``).

Behavioural model
-----------------

model/bgr_model.sv is a real-number SystemVerilog model of the macro for system simulation. It
wraps the real bgr_cal, takes AVDD, the temperature, the op-amp's own offset, CLK and REL, and gives
VREF, the trim code, CAL, EQ, STB, CMP and READY. With the loop closed the op-amp holds the core's
taps at X - Y = e, its own offset plus the DAC's offset at the code, and

VREF = Vbal(T) + G(T) e(code, T) + S (AVDD - AVDD0)

(Bandgap References, sections Bandgap Reference and Op Amp Offset and Output Impedance). While CAL
is high VREF holds its value, and the latch gives CMP from the sign of the comparator-mode e with the
half step on. READY comes from REL and the clock through bgr_cal, 32 clocks after REL rises. The
model does not model the settling of VREF, the supply monitors or the start-up, so REL is an input.

Its tables are made by the model bench (benches/model.py) at each corner from block runs on the
schematics, on twelve temperatures from -40 to 125 C: the core with VREF forced gives Vbal and G,
the op-amp with its bias and DAC gives e at every code with the half step off and on, and the same
op-amp at AVDD 0.1 V either side of the corner's gives S. The bench then compares the model with the
transistors over the held-code sweep of the tc bench, and runs the search through the model over
offsets of -15 to 15 mV, 0.05 mV apart, at -40, 27 and 125 C (the .ci/run of commit 72c6bb6 on a
clean clone).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Vbal at 27 C
     - 1.20017 V
     - 1.20670 V
     - 1.19602 V
     -
   * - G at 27 C (dVREF/d(X - Y))
     - -13.02
     - -13.03
     - -13.01
     -
   * - Mean DAC step at 27 C, referred to X - Y
     - 0.598 mV
     - 0.609 mV
     - 0.595 mV
     -
   * - Model against transistors, -40 to 125 C, code 32 held (model_match)
     - 0.031 mV
     - 0.033 mV
     - 0.030 mV
     - at most 3 mV
   * - Largest residual of the search through the model (residual_offset_model)
     - 0.303 mV
     - 0.307 mV
     - 0.303 mV
     - at most 0.8 mV

Over the DAC's whole range, with offsets 10 uV apart from -18 to 18 mV, the residual through the
model at tt stayed within 0.312 mV at -40, 27 and 125 C (``make model-records`` on commit 5f08d92,
Long runs, section Model records).

Open items
----------

The following are not met or not yet judged, and each stands on the sign-off's pending list:

- The largest DAC step reached 1.316 times the mean step on one of 8 samples at 27 C, against a
  limit of 1.3 (row dac_step_ratio, in the CI run of commit 72a8303). The nominal runs at tt gave
  1.06 to 1.07 (run I).
- PSRR and phase margin on the extracted loop are open while six of the blocks are simulated from
  their schematics (run D).
- Every whole-circuit bench simulates the schematics of the drawn blocks.

The rows vref_cal_excursion and vref_held_in_cal (at most 50 mV) are judged at the nominal runs
alone, where they are met. On the 64 mismatch samples of run J the excursion exceeded 50 mV on 49
samples and the drop on 10, up to 115.0 mV. No row holds the samples to these limits, so this is not
on the pending list.

Output noise, the calibration logic's supply current, dc load current on VREF, clock frequencies
other than 1 MHz and supply ramps outside those named above were not simulated.
