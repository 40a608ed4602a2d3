Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases by hand from the kit's model files and ran no simulation. A second reading of
the plan added three cases on the power-up order (R1 to R3). A review of the first whole circuit,
from runs at tt on the schematic with the inner nodes plotted, added seven (S1 to S7). Each
finding below names the row or bench that covers it. The figures of those rows are in the results table of the README and
in ``signoff/pending`` where they are not met.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The npn13G2 zero-TC voltage is near 1.04 to 1.09 V, so no R2/R3 alone gives both
       1.2 V and a small box.
     - fatal
     - R2/R3 set for zero TC of VREF itself (3.2, because Ra times the core current adds a
       PTAT term), and the rppd divider Ra/Rb lifts VREF to 1.200 V.
     - rows vref_tc_typical and function_typical, bench core (V(C) and VREF against
       temperature)
   * - 2
     - One npn instance per side puts 28 mV (one sigma) of VBE mismatch on VREF.
     - fatal
     - Q1 is 24 instances and Q2 is 192, each its own npn13G2 with Nx = 1.
     - rows vref_initial and vref_tc (8 samples at every corner), and ``make mismatch64``
       (64 powerups at tt, Long runs).
   * - 3
     - With the output switch open the 10 pF discharges into the core, VREF falls, and a REL
       taken from VREF resets the logic.
     - fatal
     - While CAL is high the keeper IK (matched to the core current over temperature) holds
       VREF and the kicker is off. REL comes from the bias sense, the AVDD monitor and the
       DVDD detector, never from VREF.
     - rows rel_steady (powerup.rel_falls) and vref_held_in_cal
       (powerup.vref_cal_drop_mv), at every corner
   * - 4
     - A sign-only search truncates, so the residual reaches a full LSB.
     - serious
     - The half-step unit of trim_dac is on while CAL is high, so the search rounds to the
       nearest code.
     - rows offset_residual and residual_offset_model (the search through the model over offsets
       of both signs, 0.05 mV apart, at every corner).
   * - 5
     - With the output switch open the second stage carries the core's current too, so the
       comparator trips at another level than the closed loop.
     - serious
     - The keeper IK feeds the core at all times and the output pmos carries only the second
       stage's closed-loop current, so the second stage carries the same current with the switch
       open. The latch compares VOA with the kept VREF. (Until the keeper change a sink IS took
       the core current from VOA while CAL was high.)
     - row cmp_matches_loop (dac.cmp_loop_diff_mv)
   * - 6
     - On a slow ramp REL can rise near 1.3 to 1.5 V of AVDD, where the tail and the DAC are
       short of headroom.
     - serious
     - REL also needs AVDD above 2.45 V, with hysteresis.
     - row rel_low_at_2v3 (startup.rel_low_v) and row startup_slow_ramp. The 1 ms powerup
       with the logic is case R3 below.
   * - 7
     - With late DVDD or a late clock the logic wakes in a random state and the up-shifters
       float.
     - serious
     - REL also needs DVDD good, sensed on the AVDD side. REL low clears the logic at once
       and its rise passes a two-stage synchronizer. Every up-shifter gives its reset value
       while DVDD is absent (TRIM5 through an inverter and a swapped shifter).
     - benches lvl and startup_block, and the powerups with DVDD or the clock 20 us late
       (Long runs, section Late supplies), and row logic_reset (REL low at every clock and phase
       of a power-up, no unknown output after it, on the RTL and on the synthesised netlist).
   * - 8
     - Two clocks a bit with registered outputs leave no time for the latch.
     - serious
     - STB comes from a falling-edge register in the middle of the integrate clock, and CMP is
       read at the next rising edge, which applies the next trial code under EQ.
     - rows ready_time and logic_bench (the logic around the model checks STB only in comparator
       mode with EQ low, six strobes a search and the code of every case).
   * - 9
     - The level shifters are never run at ss, -40 C, AVDD 3.6 V with DVDD 1.08 V.
     - serious
     - A crossing bench of the shifters with a kit-buffer driver and a real load.
     - bench lvl_cross (the DVDD floor of the shifters)
   * - 10
     - The loop figures were optimistic, 52.9 to 54 dB at 1 kHz at a 0.5 MHz crossover.
     - minor
     - Crossover at 0.7 MHz or more and an op-amp gain near 90 dB, gains recomputed with the
       divider.
     - rows phase_margin, psrr_1k, loop_gain_1k and loop_crossover (bench stb)
   * - 11
     - A PTAT DAC step drifts 3% or more over temperature, which fills the TC box.
     - serious
     - The DAC current is a bandgap-like voltage over rppd of the same kind as R_S.
     - rows dac_lsb and dac_lsb_drift (dac.lsb_drift_pct)
   * - R1
     - A DVDD-good detector without a set threshold lets the search run at 0.7 V of DVDD with
       dead shifters, and the code that is left holds with READY high.
     - serious
     - The DVDD-good threshold lies below 1.08 V and above the lowest DVDD at which the
       shifters and kit cells work, at every corner.
     - rows dvdd_good_rise, dvdd_good_fall (with mismatch samples and at ss, -40 C, 3.6 V) and
       shifter_floor (lvl_cross, at 2.7 and 3.6 V of AVDD at every corner), and rows
       slow_ramp_cold_vref and slow_ramp_cold_residual, a powerup with both rails on 1 ms ramps
       at ss, -40 C, 3.6 V and 1.08 V
   * - R2
     - An AVDD monitor referred to the uncalibrated VREF can sit at 2.91 V or 1.99 V for a
       four-sigma part.
     - serious
     - The monitor has its own reference, IBS through rppd and an npn diode, independent of
       VREF and of the code.
     - rows avdd_monitor_rise and avdd_monitor_fall at every corner, and the same with 8
       mismatch samples at tt (bench startup_block)
   * - R3
     - With DVDD and the clock up before AVDD, a level-down shifter made of two inverters
       reads REL high while AVDD is absent.
     - serious
     - lvldn is a NAND of its input and VDDH, so its output is low without AVDD, and the
       start-up pulls REL low from as low an AVDD as its devices conduct.
     - row rel_low_avdd_ramp (bench startup_block), and rows avdd_late_ready and
       avdd_late_vref, a powerup at tt with DVDD and the clock present and a 1 ms AVDD ramp
   * - S1
     - The comparator-mode trip at code 32 with the half step lies 0.709 mV from the closed-loop
       balance at code 31.5, where the plan budgets 0.1 mV.
     - serious
     - The bench read the trip on a 20 us ramp, which the uncompensated first stage follows
       0.88 mV late. A servo in the bench now holds VOA at VREF, and the static trip lies
       0.037 mV from the closed loop at tt.
     - row cmp_matches_loop (dac_cmp.cmp_loop_diff_mv)
   * - S2
     - The search does not round: residuals of eight samples lay between 0.47 and 0.84 mV, and
       one sample kept code 32 at -0.84 mV where code 31 gives about -0.25 mV.
     - serious
     - The half step is kept, and its direction is printed as a figure that a swapped half step
       turns negative. The residuals came from the bias of S3.
     - rows half_step_rounds (dac_cmp.half_step_lsb) and offset_residual
   * - S3
     - EQ leaves VOA 0.73 to 0.90 V below VREF, so every decision starts biased, and the last
       two are taken in mid-swing.
     - serious
     - EQ ties D1 to OUT, so the second stage is a diode at its closed-loop current, and each bit
       takes three clocks, so the first stage integrates for 1.5 us before STB.
     - row quarter_lsb_decisions (dac_cmp.quarter_lsb_wrong, six bits at plus and minus a
       quarter LSB with the logic's EQ, STB and the latch), and row offset_residual
   * - S4
     - The DAC count does not settle after the jump to code 0, its first steps at -40 C run from
       -0.29 to 0.83 mV, and mismatch makes the steps uneven (0.17 to 0.83 mV on four samples).
     - serious
     - Code 0 is now held 5 us before the count and the drift steps 5 us. That showed the loop
       falling to zero current at code 0 at -40 C, which is not yet mended. The unit sinks
       are not yet resized.
     - rows dac_lsb, dac_step_ratio (8 samples at tt) and dac_lsb_drift
   * - S5
     - VREF jumps by +40 mV for about 1.5 us when CAL rises, and by +32 mV and -20 mV when it
       falls, while only the drop is measured.
     - minor
     - The excursion is measured both ways, and the keeper change reduced it (C1, K1 to K5).
     - row vref_cal_excursion (powerup.vref_cal_excursion_mv)
   * - S6
     - 4 of 24 held-code dc sweeps of the tc bench find no operating point.
     - serious
     - The npn units run without self-heating, whose thermal node gave NaN in the failing dc
       solutions at -40 C, and the sweep starts at 20 C and runs up and down with a 1 Tohm shunt
       on every node. One of the 24 sweeps still finds no operating point.
     - row vref_tc, met on every sample at every corner; a sweep that finds no operating point
       is run a second time with optran (doc/design_notes.rst)
   * - S7
     - One powerup takes 90 s and the full sign-off run 73 minutes, against an aim of 30.
     - serious
     - The powerups use KLU, and the npn units run without self-heating, which cut the run at
       ff_hot by a quarter. The search itself takes most of a powerup's time.
     - the run-time table of doc/design_notes.rst

Review of the equalizer and bit timing
--------------------------------------

The change of S3 (EQ tying D1 to OUT, three clocks a bit) was read against the specification by a
reviewer who had no part in it. The reviewer ran the powerup and dac_cmp benches at tt, ss_cold and
ff_hot, and decks of the reviewer's own with the real EQ and STB timing and 14 bits at fixed
residuals from -0.4 to +0.4 mV, and worked the rest by hand from their waveforms.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - VREF leaves its final value by 69 mV (ss_cold) and 89 mV (ff_hot) when CAL falls, since VOA
       sits at a rail after the last decision and the output switch dumps it into VREF, and by
       +28 and +54 mV when CAL rises, from the bias generator's pmos gate dipping 73 mV as the
       keeper opens.
     - serious
     - A PARK clock with EQ high now brings OUT to the diode level before the loop closes, which
       took the excursion at tt from 86 to 54 mV. The keeper now feeds VREF at all times and the
       output switch closes in two steps, which took it to 14.2 mV (K1 to K5 below).
     - row vref_cal_excursion
   * - C2
     - During EQ VOA sits at the diode level, 0.47 V (ss_cold) and 0.64 V (ff_hot) below VREF,
       so a residual must lift VOA by that gap in 1.5 us. The search decides 0.100 mV (ss_cold)
       and 0.115 mV (ff_hot) below the closed-loop balance, always towards keeping the trial bit.
     - minor
     - Not yet mended. The proposed fix lets the latch compare VOA with its own level sampled at
       the end of EQ, so that the decision is the sign of the first-stage current.
     - row quarter_lsb_decisions (met with 0.05 LSB to spare at ff_hot) and row offset_residual
   * - C3
     - The servo of dac_cmp and the integrating first stage made an undamped loop with a period of
       about 35 us, and the trip was read at a random phase of a swing of 33 to 51 uV.
     - serious
     - A proportional term of 1e-4 V/V damps the servo. At tt the trip then moved 7.5 uV over the
       last 10 us, with 0.09 V of VOA swing, and lay 2.3 uV from the closed-loop balance.
     - rows cmp_matches_loop and half_step_rounds
   * - C4
     - The whole-circuit benches no longer simulate the drawn blocks extracted, so psrr_1k and
       phase_margin are judged on schematics, and the pending entry said that the blocks were not
       drawn.
     - serious
     - The pending entry now gives the reason, which is run time. A trial configuration with the
       three blocks extracted gave a PSRR of 69.3 to 71.5 dB and a phase margin of 66.6 deg
       (ss_cold) and 62.0 deg (ff_hot), while the stb operating point at tt had not converged
       after 15 minutes.
     - signoff/pending (layout)

Areas the reviewer found sound: the READY timing (42.5 us at ss_cold, REL may come up to about
19.9 us), the headroom of the second stage during EQ, the charge of the EQ switch (about 2 uV at the
input), the latch's kickback (about 1 uV at the input) and the logic's sequences.

Review of the keeper and output switch change
---------------------------------------------

The change that feeds IK into VREF at all times, cuts the output pmos to 14 units, drops the sink IS
and closes the output switch in two steps (doc/design_notes.rst, VREF excursion as CAL changes) was
read against the specification by a reviewer who had no part in it. The reviewer ran calsw, startup
and stb at the three corners, powerup and bias at tt, and copies of the powerup deck at the three
corners with waveforms written out, and of the stb deck with the strong switch's gate held at fixed
voltages. psrr, dac_cmp, opamp_loop, startup_block, powerup_slow, tc and the mismatch samples were
not run by the reviewer.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - At the CAL rise EQ's shifter output leads CAL's and the strong switch's gate, so EQ pulls VOA
       to the diode level while the switch is still on. VREF dips 13.5 mV at tt, which is the whole
       of the tt figure (15.3 mV at ff_hot, 6.7 mV at ss_cold).
     - minor
     - Not mended. The reviewer's copy with a second pull-down of the gate from EQ gave 8.3 mV at the
       rise (13.6 mV in all). Raising CAL a clock before EQ in the logic is the other fix proposed.
     - row vref_cal_excursion (14.2, 18.0 and 20.8 mV)
   * - K2
     - At the CAL fall the dummy on VREF (gate gx) gives its charge at once while the strong switch
       closes 0.7 to 1.4 us later, a step of -4.5 mV at tt. VREF then sags through the weak switch
       (-20.8 mV at ff_hot, that corner's figure), and at ss_cold VOA winds up 30 mV above VREF and
       VREF jumps +18.0 mV at 1.5 us, inside the 2 us window. With the weak switch alone the loop
       has 116 to 278 kHz of crossover and 51 to 66 deg of margin.
     - minor
     - Not mended. Proposed: drive the dummy from the complement of the strong switch's gate.
     - row vref_cal_excursion
   * - K3
     - While the strong switch's gate passes its threshold the loop's phase margin falls to 50.4 deg
       at tt and 44.4 deg at ff_hot (gate held at 1.80 to 1.83 V), for about 0.1 us.
     - minor
     - Accepted, since it lasts a tenth of a microsecond once per power-up. The phase_margin row
       judges the closed loop in steady state (62.1 to 68.2 deg).
     - bench stb (steady state only)
   * - K4
     - The strong switch's gate undershoots to -0.33 V as the loop closes, from the weak pmos's
       gate coupling, which delays its ramp by about 0.1 us.
     - minor
     - Accepted. The calsw bench now prints the lowest level of that gate.
     - bench calsw (calsw_gs_low_v)
   * - K5
     - The calsw bench did not see the strong switch: no break-before-make against gx, no ramp time,
       and its fall window ended before the switch closed.
     - minor
     - The bench now takes the break-before-make of gx against the strong gate too, prints the
       ramp time to 2 V (0.77 us at tt) and reads the fall step 0.3 us after the gate reaches 2 V.
     - bench calsw (calsw_bbm_v, calsw_gs_ramp_us, calsw_inj_vref_fall_mv)

The reviewer also found stale comments on the output pmos, the keeper of the calsw bench and the
core_balance bench, which were corrected. Areas the reviewer found sound: start-up with the keeper on
VREF at the three corners (VREF 1.1985 to 1.2069 V, REL at 2.3 V of AVDD at most 2 uV), the match of
IK to the core (within 0.5 % from -40 to 125 C), break-before-make of the strong gate against gx
(16 mV at tt), the strong switch's on-resistance (115 to 199 ohm) and leakage (1.04 nA at ff_hot),
the case of CAL rising while the gate still ramps (it cannot, since CAL rises again at least 6 us
after it fell), and the residual, code and READY timing at the three corners.

Review of the landing that drew the core
----------------------------------------

A review of the landing that drew bgr_core, ota_pair and trim_dac read every block and ran the
start-up block, the powerups and the comparator bench on copies of their run folders. Its findings
on VREF through mode changes, recovery, supply dips, the clock range and TC margin are not taken up
yet. N1 below is taken up here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - Runs stop with 'Timestep too small' naming the bias npn (xq3), which keeps xtrtol out of the
       powerups, KLU out of the DAC count and the start-up block's four mismatch rows open.
     - serious
     - An instrumented build of ngspice showed the first failing iterations in nodes held only by
       devices in weak inversion (inner nodes of series stacks in the start-up block) and a retry
       that restarts from the failed iterate; the npn is only the last device to report a limited
       step. A first attempt at the circuit (the bias-good pull-up as one device, REL as a NOR
       against a current-source load, a weaker kon driver) ran the eight samples through, but was
       taken back when a fault build of the model bench then found a second operating point
       (design notes, stops at the bias npn). Not mended; xtrtol and KLU are not back. The start-up
       block's bench no longer carries the core, and its eight samples at tt now run through
       (design notes, run time).
     - rows avdd_monitor_rise_mismatch, avdd_monitor_fall_mismatch, dvdd_good_rise_mismatch and
       dvdd_good_fall_mismatch (startup_block at tt, eight samples)
   * - N11
     - Later runs pulling VREF to ground for 1 us after READY left it near ground with READY high,
       at ss_cold and on most mismatch samples at tt.
     - serious
     - Not mended. Forbidden in the datasheet (Load on VREF).
     - none (datasheet)

The first attempt at N1 (commit 6263023, since taken back) was read against the specification by a
reviewer who had no part in it, by hand calculation and without simulation (the start-up block, the
bias generator, bgr_ana, lvldn and the start-up benches). The reviewer found REL held low in every case
that the specification names (AVDD below the monitor, DVDD below DVDD-good, no bias current, the
power-on hold, AVDD below a PMOS threshold, where pb follows AVDD and the load stays off), the supply
current after READY unchanged, one pull-down beating the load at both corners, a valid high level
against the 20 Mohm resistor at both corners, and the kicker's path unchanged. The findings:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N2
     - The REL load's 32 um2 gate hangs on pb, which also sets top's current. Its gate-drain charge
       at REL's edges steps pb by about 45 mV and top's current by about 17 % for about 0.2 us, by
       hand estimate, and pb's capacitance grows by half.
     - minor
     - Not mended yet. Proposed: 0.5u/4u for the load (the same W/L at a sixteenth of the gate), or
       a diode of its own, as the kicker has.
     - rows avdd_monitor_fall, dvdd_good_fall and rel_steady
   * - N3
     - The kit's HV PMOS cell draws at most 10 um of length, so the 0.5u/480u pull-up (like the
       200 um devices of the bias generator and the start-up block) would be drawn as many devices in
       series, which brings the inner nodes back in the extraction.
     - minor, serious once the block is drawn
     - Not mended. The block is not drawn yet. A hand-drawn gate that LVS reads as one device, or
       another pull-up, is needed before it is.
     - drc and lvs of startup once drawn
   * - N4
     - The start-up benches load IZ with a 2u/4u NMOS diode where the DAC has a 216u/12u one, which
       leaves IZ 0.2 to 0.3 V high, and IK with 120 kohm, which gives 1.37 V at 11.4 uA where VREF is
       1.2 V.
     - minor
     - Not mended yet. Proposed: the DAC's diode for IZ and 105 kohm for IK.
     - benches startup_block and startup_ramps
   * - N5
     - Two comments of the change were wrong: the stack's inner nodes floated when one of its devices
       was off, and the weaker kon driver still switches kon in 10 to 30 ns, since ok's slew sets
       the edge.
     - minor
     - Both comments were corrected, and went with the change when it was taken back.
     - none (comments)
   * - N6
     - The start-up block's bench still counts REL's edges as a mean times a count, as startup_ramps
       did. Those counts are printed, not judged.
     - minor
     - Not mended yet.
     - bench startup_block (rel_rises, rel_falls)

A second attempt at N1 (commits 81257b9 and a58951d, since taken back) kept the first attempt's REL
gate with a 2 uA load, replaced the long PMOS pull-ups of bbad, ibsn and the bias generator's kick
by rhigh resistors, and took up N2, N4 and N6 (design notes, stops at the bias npn). Another
reviewer who had no part in it read it against the specification, by hand and with the bias bench
at ss_cold and ff_hot, and found IZ and IK untouched, no state in which the bias can stick, rows
dac_lsb_drift and vref_held_in_cal out of the change's reach, and REL held low in every case that
the specification names. Its findings, which that attempt took up before its .ci/run failed on two
other cases:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N7
     - 20 Mohm on kick carries about 0.3 pF of its own, which started the bias at ss_cold 11.51 us
       into a 10 us AVDD ramp, against 9.56 us with the PMOS that it replaced.
     - serious
     - 10 Mohm, which started it at 7.95 us. Taken back with the attempt.
     - bias bench (start_10us_us), row ready_time at ss_cold
   * - N8
     - The attempt had been run at tt only, while REL's load follows IBS.
     - serious
     - The powerup and start-up block benches were run at ss_cold and ff_hot and met their rows.
     - rows rel_low_avdd_ramp, rel_low_mid_ramps, rel_once_mid_ramps, rel_steady
   * - N9
     - Every mismatch draw after the bias generator's start-up moved, so the pending entry of
       dac_step_ratio no longer described that design.
     - minor
     - signoff sim dac at tt was run again (1.056 to 1.114 times the mean step). Taken back with the
       attempt.
     - row dac_step_ratio
   * - N10
     - The comment on xmgn claimed three times its pull-up at 3.6 V, which held at tt only.
     - minor
     - The sinks became 8u/4u against 5 Mohm. Taken back with the attempt.
     - none (comment)
