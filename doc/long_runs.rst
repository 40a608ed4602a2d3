Long runs
=========

These runs are too long or too many for CI and are started by make targets. Each result below
names the commit and the target that made it.

Late supplies
-------------

``make late-supplies`` at commit 1ae1dbf runs two powerups at tt on 10 us ramps, one with DVDD
20 us after AVDD and one with the clock 20 us after both supplies.

.. list-table::
   :header-rows: 1

   * - Case
     - REL
     - CAL rises
     - READY
     - Code
     - VREF
     - Residual
   * - DVDD 20 us late
     - 29.8 us (DVDD 1.18 V)
     - 36.5 us
     - 61.5 us
     - 32
     - 1.2039 V
     - 0.285 mV
   * - clock 20 us late
     - 10.0 us
     - 26.5 us
     - 51.5 us
     - 32
     - 1.2039 V
     - 0.285 mV

Both reach the code, VREF and residual of the powerup at tt with both supplies and the clock on
time, and REL fell in neither. With the clock late the registers are cleared by the fall of REL
at the start of the run (design notes, section Logic never cleared with a late clock), and the
search begins six clocks after the first clock edge at 20.5 us, as it does after REL in the
powerup at tt. The two runs took 1 min 47 s side by side.

Crossings
---------

The benches of ``make crossings`` ran at commit e0fd5cb, with the extracted core, pair and DAC
(the same command with -j 3), at the six crossings of longruns/extra.toml: ss_cold_high (ss,
-40 C, AVDD 3.6 V, DVDD 1.08 V, passives at their worst), ff_hot_low (ff, 125 C, 2.7 V, 1.32 V,
passives at their best), ss_hot (ss, 125 C, 2.7 V), ff_cold (ff, -40 C, 3.6 V), and the passives
against the transistors (ss MOS with res, cap and hbt bcs; ff MOS with wcs), 48 runs in all.

.. list-table::
   :header-rows: 1

   * - Bench
     - Ran
     - Figures
   * - core (VREF at mid-scale, -40 to 125 C)
     - 5 of 6; ff_hot_low found no operating point
     - VREF 1.1983 to 1.2120 V over the five
   * - bias
     - 6 of 6
     - IK 8.95 to 15.18 uA, IK and IS within 0.74 % of the core current, start 6.1 to 8.7 us into a 10 us ramp
   * - opamp_loop
     - 6 of 6
     - phase margin 61.2 to 68.2 deg, crossover 0.75 to 1.10 MHz, PSRR at 1 kHz 69.1 to 71.7 dB
   * - calsw, latch, lvl
     - 6 of 6 each
     - every run finished; these benches have no rows, and their figures were not held against limits here
   * - startup (1 ms ramp)
     - 4 of 6; ss_cold_high and ff_cold had not finished after 30 minutes
     - VREF 1.1984 to 1.2120 V, start at 601 to 775 us on the four
   * - opamp_dac (a design bench outside signoff run)
     - 0 of 6
     - with the extracted DAC its dc sweep finds no operating point or leaves the code sweep unread

The two startup runs that did not finish are both at -40 C with AVDD at 3.6 V, the failing core
run at 125 C with AVDD at 2.7 V. None is mended yet; they stand in signoff/pending (crossings).

Mismatch
--------

``make mismatch64`` ran at commit 9317c9a (with the stb and psrr decks of 646c8d9, which it does
not use): 64 powerups at tt and 27 C with their mismatch samples, and the nominal run, on the
schematics, eight at a time in about 15 minutes. All 65 ran to the end.

.. list-table::
   :header-rows: 1

   * - Figure (64 samples and the nominal run)
     - Lowest
     - Highest
     - Mean
     - Sigma
   * - offset before calibration
     - -5.19 mV
     - 5.52 mV
     - -0.19 mV
     - 2.39 mV
   * - residual offset after calibration
     - 0.002 mV
     - 0.396 mV
     - 0.160 mV
     - 0.106 mV
   * - code
     - 23
     - 42
     - 31.8
     - 4.2
   * - VREF after calibration
     - 1.1844 V
     - 1.2210 V
     - 1.2002 V
     - 6.8 mV
   * - READY
     - 41.504 us
     - 41.505 us
     -
     -

Every residual is under the 0.8 mV of offset_residual. The target exited non-zero because the
powerup's rows were judged as well, and vref_cal_excursion (54.1 mV at tt, nominal run) misses
its 50 mV (signoff/pending).
