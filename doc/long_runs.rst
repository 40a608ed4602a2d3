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

The benches of ``make crossings`` ran at commit 65502e7 on the schematics, at the six crossings of
longruns/extra.toml: ss_cold_high (ss, -40 C, AVDD 3.6 V, DVDD 1.08 V, passives at their worst),
ff_hot_low (ff, 125 C, 2.7 V, 1.32 V, passives at their best), ss_hot (ss, 125 C, 2.7 V), ff_cold
(ff, -40 C, 3.6 V), and the passives against the transistors (ss MOS with res, cap and hbt bcs; ff
MOS with wcs). The whole command took 5 minutes on eight cores. The DAC count (dac, the bench of
the sign-off, at -40, 27 and 125 C at each crossing) was added to the target afterwards. It ran
with opamp_dac, after the mend of opamp_dac below, by the same signoff sim command limited to
those two benches, in 7 minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Ran
     - Figures
   * - core (VREF at mid-scale, -40 to 125 C)
     - 4 of 6; ss_passives_bcs and ff_passives_wcs found no operating point at -40 C
     - VREF 1.1984 to 1.2129 V over the four
   * - bias
     - 6 of 6
     - IK 8.95 to 15.18 uA, IK and IS within 0.7 % of the core current, start 6.8 to 9.9 us into a 10 us ramp
   * - opamp_loop
     - 6 of 6
     - phase margin 61.5 to 68.7 deg, PSRR at 1 kHz 69.5 to 72.2 dB
   * - dac
     - 18 of 18
     - largest step 0.590 to 0.661 mV, step ratio 1.01 to 1.11, DNL at most 0.11 LSB
   * - calsw, latch, lvl
     - 6 of 6 each
     - every run finished; these benches have no rows, and their figures were not held against limits here
   * - startup (1 ms ramp)
     - 6 of 6
     - VREF 1.1985 to 1.2130 V, start at 556 to 775 us, REL at most 2.2 uV with AVDD at 2.3 V
   * - opamp_dac (a design bench outside signoff run)
     - 5 of 6; ff_cold found no operating point
     - not valid: its dc sweep of the code falls to a second operating point (VREF near 0 V at some codes)

The two core runs that fail are the bias npn's (xq3) 'Timestep too small' in the operating point
at -40 C, with the passives at either end (doc/design_notes.rst, stops at the bias npn). Against
the run of commit e0fd5cb, which used the extracted core, the startup bench now finishes at every
crossing and the core at ff_hot_low. opamp_dac read AVDD from a vector that the next sweep had
dropped; it now keeps it as a control variable, and its figures show that its loop does not hold.
The core bench now sweeps from 25 C up to 125 C and down to -40 C, as the tc sweep does, with the
same 1 Tohm shunt. On the commit that made that change it ran at all six crossings (signoff sim
longruns/extra.toml core, the six crossings, about a minute), with VREF 1.1985 to 1.2130 V and the
core's top node 0.850 to 0.857 V at -40 C. opamp_dac, run the same way on that commit (with the
keeper now on VREF in that bench too), still falls to VREF near 0 V at some codes at five crossings
and found no operating point at ff_hot_low. Its sweep has no start-up kicker, so the zero-current
state of the core is a solution of it; the DAC's figures are judged by the dac and dac_cmp benches.
opamp_dac stands in signoff/pending (crossings).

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

Model records
-------------

``make model-records`` ran on the tree of commit 5f08d92, which added the target: the model bench at tt made the parameters from the schematics (model_match
0.031 mV, residual_offset_model 0.297 mV), and the model then ran every code and 3601 offsets from
-18 to 18 mV, 10 uV apart, at -40, 27 and 125 C, each through a whole search of bgr_cal. It took 2
minutes, 6 s of them in Icarus.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Largest residual
     - At offset
     - Codes used
   * - -40 C
     - 0.312 mV
     - -17.47 mV (code 2)
     - 2 to 61
   * - 27 C
     - 0.304 mV
     - 17.93 mV (code 62)
     - 1 to 62
   * - 125 C
     - 0.302 mV
     - 17.87 mV (code 62)
     - 1 to 62

Every residual over the DAC's range is within 0.32 mV, about half an LSB, so the search rounds at
every code. With no offset, VREF at 27 C runs from 0.955 to 1.446 V over the 64 codes, 7.69 to
7.98 mV a code, since the core multiplies each step of X - Y by about 13.
