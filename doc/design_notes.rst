Design notes
============

Each note below records a failure met in design, its cause and the fix that was taken, or that
none was yet. The figures name the bench and corner of the run that showed them.

Logic clocked twice on every edge
---------------------------------

The first powerup at tt held CAL high for only six clocks, EQ was never seen high, and STB stayed
high through the whole search, so every decision was taken one clock after the trial code was
applied. The adc_bridge that brings the clock into d_cosim had separate low and high thresholds
(0.35 and 0.65 of DVDD), and between them it reports an unknown state. Icarus counts both 0 to X
and X to 1 as a rising edge, so each clock edge stepped the state machine twice. The bridges now
have a single threshold at half of DVDD. With that change the search ran two clocks a bit, CAL
was high for 12 us, and READY rose at 34.5 us (powerup, tt).

Vector outputs of d_cosim
-------------------------

d_cosim maps a vector port of the Verilog module onto its digital nodes with the most
significant bit first. The output list of the logic in the benches therefore starts with
TRIM[5] and ends with TRIM[0], followed by CAL, EQ, STB and READY, in the order of the module's
port list. A stand-alone d_cosim run with a code-comparing stand-in for the analog side gave the
expected search (32, 48, 40, 44, 42, 41, 40 for a threshold of 40.5) only with that order.

Operating points of the whole loop
----------------------------------

The first dac bench swept the code with a dc analysis and then with an operating point for each
code. Neither worked. The dc sweep fell into gmin and source stepping at most codes and failed at
code 38, and the separate operating points at codes 0, 9 and 18 found the zero-current state of
the core and the bias (VREF near 7 mV) although a nodeset was given. The bench now starts the loop
in a transient from a 5 us supply ramp, as in the powerup, and then counts through the 64 codes
at one code a microsecond from pulse sources, so that every code is reached from a running loop.
One run at tt takes about three minutes.

Slow logic edges into kit cells
-------------------------------

The transient dac bench first drove the kit buffers with 20 ns edges and stopped with
'Timestep too small' at the falling edge of the lowest bit (22.007 us, at an npn13G2 of the core
or the bias), with either integration method, with a maximum step and with staggered edges. It
ran through once the edges were made 2 ns, as a logic output would give them. In the same way
the series node of lvlup between its two input devices had no capacitance of its own and stopped
a powerup at an STB edge (29 us, tt). It now carries an estimated wire load of 1 fF like every
other internal net.

Start-up from zero current on a slow ramp
-----------------------------------------

The startup bench (1 ms ramp) stopped with 'Timestep too small' at 458 us, just after the bias
generator started, at an npn13G2 of the bias. The npn13G2 model heats itself, and its thermal node
is stiff near zero current. A time step of at most 0.1 us through the ramp cured it (startup, tt,
87 s for the whole bench).

REL floating without AVDD
-------------------------

With AVDD at 0 V no device of the start-up block drives REL, and the rise of DVDD coupled it to
0.35 V through the input gates of lvldn, where it stayed near 0.22 V. A 20 Mohm rhigh pull-down
from REL to VSS now holds it at 1 to 3 mV (startup_block, every corner) and costs about 0.17 uA
while REL is high.

Kicker edges moving the detector reference
------------------------------------------

The 4 uA kicker source first shared its gate bias with the current source of the start-up
block's own reference (node top). Each kicker edge moved that bias, and the reference moved by
about 0.13 V, which moved both supply thresholds with it. The kicker now has a bias branch of its
own (0.125 uA), and the reference stays at 1.02 V at ff_hot.

Supply thresholds across corners
--------------------------------

The first AVDD divider gave 2.455 V rising and 2.352 V falling at tt, and 2.288 V falling at
ff_hot, below the 2.3 V at which REL must be low. The divider now gives 2.55 V rising and 2.45 V
falling at tt, and 2.386 to 2.471 V falling across the corners. On a 10 us ramp AVDD reaches the
higher threshold about 0.3 us later than the plan assumed. The DVDD string was set for about
1.00 V rising and 0.96 V falling at the same time, with the kicker tap kept near 0.78 V.

Two nets of one name in the start-up bench
------------------------------------------

The first startup_block bench called both the core's tap Y and the output of lvldn "y", which
joined them. The logic-side REL read 1.03 V on a 1.2 V supply, the core settled where its current
did not fit, and some runs stopped with 'Timestep too small'. The same bench ramped DVDD down with
AVDD, so REL fell at the DVDD threshold (3.0 V of AVDD) and not at the AVDD threshold. The nets
were renamed and DVDD is now held through the whole AVDD run.

Op-amp revision that failed in the whole circuit
------------------------------------------------

A revision of the op-amp was made on its block benches for the corners. The mirror went from
5u/1u to 10u/2u for a smaller offset, the second-stage device from 42.5u to 55u so that D1 sits
at the level of D2 at the closed-loop current, Cc from 19.5 um to 18.3 um square for a crossover
of 0.75 MHz at ss_cold (0.671 MHz before), and a switch parked the Rz plate of Cc on D2 while CAL
is high, because the floating plate had made the dc solution singular. On the block bench with
calsw and the latch as load (opamp_cmp), four bits at +0.25, -0.25, +0.05 and -0.05 mV around
the trip were decided correctly at tt, ss_cold and ff_hot, and the dc trip matched the closed
loop within 0.4 uV.

In the whole powerup at tt the same revision ended the search at code 42 with 5.69 mV left
(offset before calibration -0.27 mV), where the first op-amp ends at code 32 with 0.29 mV. The
block bench had also shown D1 moving by about 1 V in 0.43 us, far more than an integrating first
stage gives, which points to regeneration through Cc parked on D2. That cause was not shown by a
run. The whole circuit keeps the first op-amp, and the revision is not in the tree.

Self-heating of the bias npn
----------------------------

With the final start-up block, the dac benches stopped with 'Timestep too small' at the bias
generator's npn (xq3) at code edges (31 us at 125 C, 26 us on the full-scale jump at tt). The
same device printed 'temperature limiting function received NaN' in every dc failure at -40 C.
It carries about 0.5 uA, so its self-heating is well below 0.1 K, and the self-heating of that one
instance was switched off (selft = 0). The dac_cmp run at tt then ran through. The npn13G2 units
of the core and the start-up reference keep the kit's default.

Ringing of the bias generator's vbe loop
----------------------------------------

The bias npn (xq3) and its source follower (xm5) form a loop that holds Vbe across R1. Its collector
node carried only the follower's gate and 2 fF of wire, so the loop's crossover lay above the pole
at the npn's base. A 20 nA step into the collector node of the bias generator alone (a throw-away
deck with that node brought out as a port) overshot its final base voltage by 41.9 % at tt, 42.6 %
at ss, -40 C, 2.7 V and 40.1 % at ff, 125 C, 3.6 V. With an ideal 0.5 pF on the collector in the
same deck the overshoot was 0.6 %, 1.1 % and 0.3 %. The design carries it as a cap_cmim of 18 um by
18 um (xcq3, the size that gives 0.5 pF in the latch), from commit d7c67c7.

Loop start in the cold
----------------------

Started from zero current with code 0 held, the loop had not started 30 us after the supply ramp
at -40 C (dac bench, tt). With self-heating off in the bias npn, the same start at -40 C and code
0 reached 1 V of VREF at 4.35 us, so the stall was that of the bias npn. The dac benches now hold
mid-scale until the loop runs, as the logic does after a reset, and then switch to their test
codes.

Spread of the start-up reference
--------------------------------

On eight mismatch samples at tt the DVDD threshold fell to 0.912 V (sample 8), below its own
0.92 V bound, and the AVDD thresholds spread by about 60 mV (one sigma). The reference node top
spread by 26.7 mV over 60 samples of the bias and the start-up block alone (tt), almost all from
the current that reaches its rppd resistor. IBS itself varied by 2.0 %, which gives about 8.7 mV
at top, and the block's own copy of IBS added about 5 %. Most of that came from the nmos pair
(2u/4u and 1u/4u in moderate inversion, 7 mV um of threshold mismatch in the kit), less from
the pmos pair (2u/4u and 4u/4u).

The copy is now two 1:1 pairs at 0.5 uA. The nmos devices are 9.4u/22u at the former current
density, so IBS stays at 0.71 V at every corner and the tails and the kicker keep their currents
(kick_ua 4.04, 2.73 and 6.13 uA at tt, ss_cold and ff_hot, as before). The pmos devices are
2u/16u in strong inversion. They need more drain voltage than the cascode left them, and top moved
by 4.7 mV between 2.4 and 3.6 V of AVDD with the cascode and without it, so the cascode and its
bias branch were taken out. Top then spread by 10.6 mV, mostly
from IBS.

A larger copy slows top, and the old block depended on a fast one. The detectors settle as soon
as IBS flows, while top still has to charge, and against a low top both comparators read good.
The old block escaped only because its small copy passed the overshoot of IBS at the bias
start-up on to top, which then came down from above. With 8u/16u pmos devices REL rose at 2.45 V
of AVDD at tt and pulsed high at 2.28 V at ss_cold on the 10 us ramp, and with a 20 us ramp at
ff_hot the old block itself pulsed REL above 1 V at 1.98 V of AVDD. These ramps were run on a
scratch deck of the bias and the start-up block with the kit's corners and signoff's seeds, which
gave the same DVDD thresholds as the startup_block bench on all eight samples. Top is now pulled
to AVDD through a pmos until IBS flows and then falls onto its value, so the detectors read bad
until it has settled. On that deck, AVDD ramps of 3 to 100 us at tt, ss_cold and ff_hot each gave
a single rise of REL, above the AVDD threshold and with top no more than 0.2 % under its final
value. The precharge adds about 0.2 uA.
The taps of the DVDD string were moved by 0.8 % to centre both thresholds between 0.92 and
1.06 V.

In signoff sim of startup_block and startup (every corner and the eight samples, commit 69d08ab)
every row was met. The DVDD threshold fell at 0.946 to 0.975 V on the samples (0.946 V on sample
8) and at 0.940 V at ff_hot, and rose at 1.027 V at most (ss_cold, 3.6 V). REL rose 1.2 to 4.0 us
after AVDD passed its threshold on the 10 us ramp, where the old block gave 0.27 us at ff_hot.
The AVDD thresholds lay between 2.536 and 2.593 V rising and 2.438 and 2.493 V falling on the
samples, and at 2.609 V rising at ss_cold. The block takes 2.76 uA at tt (2.40 uA before). The
powerup at tt gave REL at 10.36 us (10.02 us before), READY at 41.5 us and VREF of 1.2039 V, as
before.

The bench startup_ramps now holds those ramps: AVDD from 0 V in 20, 50, 100 and 300 us with DVDD
present, in the start-up block's own bench circuit (benches/startup_setup.spice). On each ramp the
logic-side REL must stay under 0.3 V while AVDD is below 2.3 V and rise exactly once. In signoff sim
at the three corners (commit that added it) REL stayed under 3 uV below 2.3 V and rose once on all
four ramps, and each run took about 90 s. With VREF held at 1.2 V through 100 kohm the core pulls
it to 0.77 to 0.91 V, and at tt the kicker then gives 3.4 and 4.2 uA on 2 of the 10 runs (0.7 nA or
less on the others, kick_src12_ua), which no row judges, since in use the loop holds VREF.

Two earlier full runs of that bench each lost one sample to 'Timestep too small': at node ibs at
25.9 us of the DVDD ramp (sample 7, commit eb9101c), and at the bias npn xq3 at 373 us of the ramp
to 2.3 V of AVDD (sample 4, commit 2721ce4, 5 fF on IBS). Either run went through when any net
near IBS was changed by a few fF, so these stops belong to the known stiffness of the bias
start-up. The IBS net now carries 10 fF of wire load, as a net between blocks.

Bridge edges into the kit buffers
---------------------------------

In the first full sign-off run, four of the first 55 powerups (tt mismatch samples) stopped
with 'Timestep too small' at an EQ or STB edge, at the cross-coupled node of lvlup or at the DVDD
source. The dac_bridge that drives the kit buffers had 0.2 ns edges. With 1 ns edges the sample
that had stopped at 27 us ran through (tt, 27 C, sample 6).

Core ratio with the divider
---------------------------

The plan gave R2/R3 near 6 to 7 for zero TC of VREF. With the divider, VREF = (1 + Ra/Rb) V(C) +
Ra I_core, and the second term is PTAT as well, so less PTAT is needed in V(C). R2/R3 = 3.2 with
Ra/Rb = 0.147 gave VREF of 1.198, 1.200 and 1.1996 V at -40, 42.5 and 125 C with an ideal
op-amp (core bench, tt). spice/gen_bgr_core.py types out the array of 24 and 192 units with these
ratios.

Comparator trip taken from a ramp
---------------------------------

The first dac_cmp bench read the comparator-mode trip where VOA crossed VREF on a single 20 us
ramp of the test voltage, and found it 0.709 mV away from the closed loop (row
cmp_matches_loop). With the op-amp uncompensated, its first stage has a time constant of a few
microseconds, so the crossing lags the ramp. The same bench with the ramp reversed gave +1.065 mV
where the forward ramp gave -0.703 mV (tt), a lag of 0.88 mV each way. An integrator in the bench
now moves the test voltage until VOA sits at VREF, which gives the static trip. It lies 0.037 mV
from the closed-loop balance (dac_cmp, tt), so comparator mode and closed loop agree statically.

Decisions biased towards a low VREF
-----------------------------------

Decisions of the real comparator were then tried with residuals stepped below the closed-loop
balance (dac_cmp with the logic's EQ and STB timing, tt). With EQ shorting D1 to D2 and half a
clock of integration, every decision read low up to 0.45 mV below the balance, and the first high
one came at 0.6 mV. EQ left D1 at the level of D2, 9.7 mV above the level at which the second stage
carries its closed-loop current, and in 0.5 us the first stage moves D1 by only about six times the
residual. This bias is what put the residuals of the whole powerups between 0.47 and 0.84 mV.
EQ now ties D1 to OUT, so the second stage is a diode at its closed-loop current and D1 starts each bit
where OUT carries that current. With two clocks a bit that still needed a residual between 0.15 and
0.45 mV below the balance. Each bit now takes three clocks (EQ for one, STB at the falling edge of
the third), so the first stage integrates for 1.5 us, and six bits of plus and minus a quarter LSB
were decided right (row quarter_lsb_decisions). With the PARK clock that now follows the last bit
(doc/design_review.rst, C1), READY moves from 34.5 to 41.5 us at tt.

Loop at code 0 in the cold
--------------------------

With code 0 held for 5 us after the jump from mid-scale, so that the dac count settles before it
is read, the loop at -40 C fell from a VREF of 0.93 V through 0.81 V to 4 mV within 3 us and stayed
there until a high code was applied (dac, tt, -40 C). At 27 and 125 C code 0 holds. The count at
-40 C therefore gave a largest step of 62.9 mV (row dac_lsb).

The cause is that the core has no operating point there. With the op-amp holding X - Y at the DAC's
offset Vos, the branch currents obey VT ln(8 I1 / I2) - Vos = I2 R3 with I2 = I1 + Vos / R1 (R1 about
43 kohm, R3 about 13.5 kohm). With ideal junctions and Vos = +18.4 mV, the DAC's full scale, the left
side stays below the right at every current at -40 C (by 1.3 mV at best), where VT ln 8 is only
41.8 mV; at 27 C two crossings remain, and for -18.4 mV or +9 mV at -40 C there are crossings too.
In use, code 0 is only taken against an op-amp offset of about -18 mV, so the net offset that the
core sees stays near zero at every code. The dac bench now does the same: a bench offset in series
with the op-amp's inverting input follows the code, (code - 31.5) times 0.59 mV, and the DAC's own
offset at each code is X - Y less that bench offset. At tt the steps at -40 C then ran from 0.54 to
0.65 mV (dac_lsb 0.651 mV, step ratio 1.10; signoff sim dac, schematic, tt, -40 C).

Uneven DAC steps under mismatch
-------------------------------

Each unit sink of the DAC is a 1u by 4u finger carrying about 7 nA, deep in weak inversion, where a
finger's current spreads as its threshold mismatch over n VT. On the 8 mismatch samples at tt and
27 C the largest step came to 1.09 to 1.44 times the mean step (dac, .ci/run of commit a70646a on a
clean clone), two samples over the 1.3 of row dac_step_ratio, both at the major carry.

Attempt 1: fingers of 1u by 12u, three times the area, which divides the threshold spread by the
square root of 3 at the same current. The same 8 samples gave 1.048 to 1.157 on the schematic
(signoff sim dac, tt, 27 C) and 1.076 to 1.245 with the extracted blocks (signoff run of commit
e0fd5cb), and the drawn DAC passed DRC, LVS and its step_linearity (0.040 LSB) at 15855 um2 against
6633. But the mean step then fell with temperature: dac_lsb_drift came to 1.47 to 1.79 % against the
1 % that it met before (0.19 to 0.38 %), since the DAC's reference diode now sits about 40 mV
higher on the bias generator's IZ output. A row that was met may not be given up for another, so
the fingers are back at 1u by 4u and dac_step_ratio stays open.

Attempt 2: fingers of 3u by 12u, nine times the area at the same W/L and current, a third of the
threshold spread. At tt and 27 C the 8 samples gave 1.073 to 1.180 (signoff sim dac, schematic),
but dac_lsb_drift came to 2.54 % (signoff sim dac_cmp, tt): from 0.600 mV at -40 C to 0.585 mV at
125 C, the same fall as in attempt 1. IZ is the sum of a CTAT part (xmiz1, VBE over R1) and a PTAT
part (xmiz2, the beta multiplier), whose shares set the step's drift. The fall of 2.5 % over 165 K
is about -150 ppm/K, and the two parts differ by about 6000 ppm/K, so 2.5 % of IZ was moved from
the CTAT to the PTAT part (xmiz1 2.126u to 2.03u, xmiz2 1.065u to 1.125u, IZ at 27 C unchanged).
At tt that gave 0.595, 0.593 and 0.593 mV at -40, 27 and 125 C, a drift of 0.38 % (with 5 % moved:
1.90 %, the other way), and 0.25 % at ss_cold and 0.35 % at ff_hot (signoff sim dac_cmp at each
corner). With that bias the 8 samples gave 1.073 to 1.180 and dac_lsb 0.634 to
0.666 mV over temperature at tt (signoff sim dac, tt, on the commit that took these changes).

The drawn DAC then needed fewer rows: at 8 rows of 3 um fingers the middle of the array lay 20.7 um
from the nearest substrate tie (LU.b, own rule check), and 6 rows left 4 of 204 places empty, which
the drawing filled with fingers whose gate sat on IZ, a device that the schematic lacks (LVS). At 5
rows of 40 columns the 200 fingers fill the array, and it passed DRC, LVS, LU.b and step_linearity
(0.039 to 0.055 LSB, signoff run signoff/trim_dac.toml) at 32294 um2 against 6633, a strip of about
573 by 56 um with its switches below.

The CI run of the commit that put the keeper on VREF then gave 1.056 to 1.316 on the 8 samples,
sample 5 over the limit: the sink branch of the bias generator had gone, which moved the mismatch
draws of every later device. Attempt 3: fingers of 4u by 16u, sixteen times the area of the first
finger, which scales every finger's deviation by the square root of 9/16 with the same draws. At
tt the 8 samples gave 1.056 to 1.227 (sample 5 the highest) and dac_lsb 0.634 to 0.650 mV (signoff
sim dac at tt), and dac_lsb_drift came to 0.60 %, 0.30 % and 0.52 % at tt, ss_cold and ff_hot with the IZ shares
of attempt 2 (signoff sim dac_cmp at each corner). Five rows of
40 fingers still keep every N+ area within 20 um of a tie, and the drawn DAC passed DRC, LVS, LU.b
and step_linearity (0.041 to 0.050 LSB) at 46953 um2, a strip of about 741 by 63 um. But the CI run
of that commit failed the powerup at ss_cold: VREF 1.329 V after calibration, residuals up to
10.7 mV at -40 C and an excursion of 208 mV while CAL was high, where the fingers of 3u by 12u met
every row there. The DAC's gates on IZ grew from about 7200 to 12800 um2, which the 0.5 uA of IZ
charges slowly, so the DAC is likely still settling when the search starts in the cold; this was
not confirmed by a run. The fingers are back at 3u by 12u, and dac_step_ratio stays open after
three recorded attempts.

Self-heating of the npn units
-----------------------------

Each npn13G2 unit of the core carries about 50 nA and dissipates well under 1 uW, so its
self-heating is far below 0.1 K. With the thermal node off in every unit of the core and the start-up
reference, the powerup gave the same VREF (1.2039 V at tt, 1.1983 V at ff_hot), residual (0.28506
and 0.28262 mV) and code as with it on. The run at tt took 116 s against 110 s, and the run at
ff_hot 132 s against 178 s (powerup, both pairs run side by side). The thermal node is off
(selft = 0) in every npn13G2 of the schematics. The extraction writes its npn13g2 instances
without that parameter, and layout/reduce.py sets it on each (drawn blocks in the whole circuit).

Drawn blocks in the whole circuit
---------------------------------

With the layout keys of the three drawn blocks in signoff/bgr.toml, one powerup at tt took 194 s
with the extracted core against 129 s with its schematic, and 241 s with the extracted pair and
DAC against 128 s (each pair of runs side by side, with other runs sharing the machine). The
extracted core carried 64 dummy npn units with their thermal nodes, and the extracted DAC 279
devices in place of 24; the stb bench at tt then found no operating point in 15 minutes.

`make extracted` now writes a reduction of Magic's extraction for each drawn block
(build/extracted/CELL_sim.spice, by layout/reduce.py). It drops the devices whose terminals all sit
on one net (64 npn and 8 rppd dummies of the core, 64 nmos dummies of the DAC), merges MOS fingers
with the same nets and size into one device of ng fingers with the summed junctions, as the LVS match
merges them, and sets selft = 0 on each npn13g2. Every net and every wiring capacitor stays; signoff
takes such a netlist as a cell's extracted netlist once it matches the schematic and holds at least
half of Magic's capacitance. Folding the core's 82 floating metal pieces into the capacitors around
them (a star-mesh step, exact for capacitors alone) left 564 of 1397 fF and was refused.

The stb bench on the reduced netlists found no operating point at tt until a 1 Tohm shunt was put
on every node; with it, phase margin was 64.96 deg and PSRR at 1 kHz 70.5 dB at tt (4 um DAC
fingers). The startup bench did the opposite: with the shunt and the extracted core it stopped at
the bias npn at 0.77 ms, and without the shunt it ran. The start-up block's bench stopped at 1.57 ms
of its DVDD ramp at tt at the start-up npn, with the shunt or without; with gmin at 1e-11 it ran and
gave the DVDD-good fall at 0.958 V, as on the schematic.

The full signoff run of commit e0fd5cb (reduced extractions, xtrtol 7, 12 um DAC fingers) then gave
PSRR at 1 kHz of 69.3 to 71.5 dB and phase margin of 66.7 deg at ss_cold and 62.1 deg at ff_hot on
the extracted blocks, but 15 of the 83 powerups, 5 of the 25 powerups of tc and the powerup_slow
run stopped with 'Timestep too small' at the bias generator's npn (xq3), two start-up block runs
stopped at xq3 or the start-up npn, and the stb run at tt found no operating point. One of those
powerups (tt, 27 C, sample 4) ran with xtrtol taken out, and ran with gmin at 1e-11 as well; the
nominal run and samples 1 to 4 at tt and 27 C ran with the schematics of the blocks (12 um DAC
fingers) and xtrtol 7. The full run of the schematics with xtrtol 7 then lost 12 powerups the same way
(run time, below), so these stops come with xtrtol, and the extractions have not yet had a full run
without it. signoff/bgr.toml still simulates the schematics of the drawn blocks (signoff/pending,
layout).

Since every whole-circuit bench on the reduced extractions would cost about 1.5 times as much (the
powerups 107 s against 79 s and the DAC count 319 s against 195 s, means of the runs that finished
in the full runs of e0fd5cb and 5c7562f, both with xtrtol 7, and the start-up block 472 s against
about 260 s in the run of b60fefa), the
loop's rejection and phase margin are judged on the extracted blocks in a configuration of their own,
signoff/bgr_loop.toml, with the psrr and stb benches alone. Its first run met a singular matrix at
an extracted core net (net_109_115_54) in the stb bench's operating point at tt and fell back to a
transient operating point; with a 1 Tohm shunt on every node (set in that configuration) it gave PSRR at 1 kHz of
70.5, 69.3 and 71.5 dB and phase margin of 65.0, 66.7 and 62.0 deg at tt, ss_cold and ff_hot
(commit 43b8882). A configuration of kind analog wants every cell drawn, so both rows stay open
while the bias generator, start-up block, switches, latch and shifters are simulated from their
schematics.

Layout slips met while drawing
------------------------------

Each resistor chain of the core turns at alternate ends of its row, so its last node lands at the
top for an odd count and at the bottom for an even one. When Ra lost a segment its end moved to a
track where nothing else belongs to C, and C came out open. Each chain's starting side is now
set by hand in the script's table of chains. The first limits of the core's balance row (1.185 to 1.215 V) let a
Q1 unit wired to E2 pass, and were narrowed to 1.188 to 1.21 V. In the input pair the two rows had
their own thick-oxide boxes 0.26 um apart (TGO.e), and one box now covers both. In the DAC the
source lines stopped 0.05 um short of the tie ring (M1.b, every sink source open), and 42 fingers
lay more than 20 um from a substrate tie (LU.b) until a tie strip was placed between the array and
its buses.

Ra and Rb in separate places
----------------------------

VREF follows Ra/Rb, yet Ra was first drawn at the end of the row of 20.7 um segments above the npn
array and Rb in a bank of its own beside the array, so a gradient between the two places moved VREF.
Both now share one bank of 82.8 um segments with two dummies at each end. Ra's three long segments
lie at the middle and near the quarter points, and Ra's remainder and a piece of Rb of the same length
sit on either side of the middle one. The bank is 12 um wider than Rb's was, and the core grew from
24742 to 26377 um2.

Ra went from 14 segments to 4 and lost 20 segment ends of about 17.5 ohm each (kit model, tt), whose
TC of -950 ppm/C differs from the body's. By the kit model's segment resistances, short pieces of
25.41 um would have held Ra/Rb exactly but raised Ra by 0.25 %, an estimated 0.7 mV of VREF through
the Ra I_core term. The pieces are 24.89 um, which holds VREF at 27 C within 3 uV (1.203886 V
before and 1.203889 V after, core, tt) and the balance point within 2 uV (1.200163 V and
1.200165 V, core_balance, tt). The fewer ends move VREF by -0.31 mV at -40 C and +0.64 mV at 125 C
(core, tt). A powerup at tt gave 1.20392 V, code 32 and 0.285 mV after calibration, both before
and after.

Held-code sweeps that found no operating point
----------------------------------------------

With the thermal node off, 23 of the 24 held-code sweeps of the tc bench ran, and one (tt, sample
4) still failed to find its first operating point at -40 C, where gmin and source stepping both
failed. The sweep now starts at 20 C, near the powerup that gave the code, and runs up to 125 C and
down to -40 C in two parts. The same deck then ran for that sample and gave VREF from 1.2088 to
1.2141 V. The two parts must agree at 20 C, or the bench fails. In the CI run of commit 2dd5c6b
another sample (ff_hot, sample 8) then failed at its first operating point at 20 C, at the bias npn,
where the old sweep had run. With the 1 Tohm shunt of the powerup in the sweep as well, that sweep
ran.

In the .ci/run of commit a70646a on a clean clone the sweep of ss_cold sample 4 failed again at 20 C:
dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all
failed at the bias npn. The same deck with ngspice's optran 0 1 1 10n 30u 20u ahead of the sweeps
found the point by dynamic gmin stepping and ran both sweeps. A failure that moves with the solver's
settings from sample to sample also makes the verdict depend on the machine, so tc.py now runs a
sweep that finds no operating point once more with those optran settings, and says so in its log.
The two parts must still agree at 20 C.

Singular matrix in one cold fast powerup
----------------------------------------

One of the 72 powerups of offset_residual (ff, -40 C, sample 2) stopped with 'Timestep too small' at
the bias npn at 9.3 us, after a warning of a singular matrix at an inner node of the start-up's
hysteresis switch, whose drain and source both float while DVDD is low. With a 1 Tohm shunt on every
node (rshunt) the same case ran and gave a residual of 0.018 mV. The shunt draws at most a few pA.

Logic never cleared with a late clock
-------------------------------------

In the powerup with the clock 20 us after the supplies (Long runs, section Late supplies), REL
rose at 10 us and the first clock edge came at 20.5 us. CAL never rose and the loop ran at code 0
(VREF 0.926 V). A copy of bgr_cal with a $monitor on REL, the state and CAL, run in that bench,
showed REL at 0 from time zero with no falling edge, and the state, TRIM and CAL unknown to the
end of the run. The Icarus interface of d_cosim sets every input of the module to 0 when the
simulation starts, before the always_ff blocks wait on their events, and later passes on only a
value that differs from the last one sent. A REL that is low from the start is therefore never a
falling edge in Icarus, and the clear came only from a clock edge while REL was low, which the
powerup at tt has at 0.5 us and the late clock never had. The logic's bridges, which every
powerup shares, now hold REL unknown for the first 2 ns (an OR with a start signal), so its fall
to 0 is an edge and the registers are cleared at 3 ns in every powerup. The RTL is unchanged.
With the clock late, CAL rose at 26.5 us and READY at 51.5 us with code 32 and VREF 1.2039 V.
The powerup at tt kept code 32, VREF 1.20392 V and the residual of 0.285091 mV, and READY moved
from 41.5046 to 41.5044 us with the changed time steps at the start.

Fault builds racing in the kit's PyCell library
-----------------------------------------------

In the .ci/run of commit b60fefa the fault bgr_core_dummy_column was refused because its build
failed: the kit's PyCell library writes a preprocessed module under a fixed name in the temporary
folder and deletes it, and the two fault builds of bgr_core, run side by side, took it from each
other (FileNotFoundError on /tmp/bondpad_code_pre.py). Each layout script now runs with a temporary
folder of its own (TMPDIR in the Makefile). signoff run signoff/bgr_core.toml then passed with both
faults caught; the whole .ci/run has not been repeated on that commit.

VREF excursion as CAL changes
-----------------------------

The row vref_cal_excursion (at most 50 mV either way from the final VREF, while CAL is high and
2 us after) stood at 54.06 mV at tt in a powerup of commit 6bff815. When CAL rises the keeper IK,
whose output sits at AVDD while it is off, is switched onto VREF. In a powerup at tt, -40 C
(sample 1, run with xtrtol 7) its cascode's gate bias vcp then dipped by about 240 mV and the beta
multiplier's pmos gate by about 46 mV, and VREF rose by 25 mV within 150 ns. Two
changes were tried on the powerup at tt, each in a copy of that run's netlist:

- 5 pF from vcp to AVDD: 53.57 mV, with the same code, VREF and residual. Not taken.
- the keeper left on VREF at all times (its switch gate tied to AVDD): 44.60 mV, but the supply
  current rose from 39.19 to 50.62 uA, VREF moved by +0.30 mV and the residual from 0.285 to
  0.308 mV. Not taken, since the keeper's 11 uA would flow for the life of the chip to save a
  disturbance of a few microseconds at power-up, and the other corners were not run.

Earlier, a PARK clock that brings VOA to the diode level before the loop closes took the figure
at tt from 86 to 54 mV (doc/design_review.rst, C1).

Attempt 3 looked at both edges in a powerup at tt with VREF, VOA, D1 and the Miller capacitor's
nodes written out. The largest part came at the fall of CAL (-54.7 mV, against +37.4 mV at the
rise). At the fall two things happen at once. The keeper's 11.4 uA leaves VREF in one step, which
the op-amp takes up only after about 0.3 us, and the output switch joins VREF to VOA, which the
park holds at the diode level, 0.55 V lower. The Miller capacitor keeps its charge through CAL, so it
gave no kick. Runs on copies of that netlist (tt, one change each) gave:

.. list-table::
   :header-rows: 1

   * - Change
     - At the CAL rise
     - After the CAL fall
   * - none
     - +37.4 mV
     - -54.7 mV
   * - keeper off through a 0.5 us RC on its switch gate
     - -311 mV (VREF unheld while the gate rose)
     - -34.4 mV
   * - keeper current steered to ground while the loop is closed (11 uA more supply current)
     - -10.7 mV
     - -53.7 mV
   * - keeper on VREF at all times (11 uA more supply current)
     - -10.1 mV
     - -45.5 mV
   * - as above, and a weak output switch before the strong one (ideal delay)
     - not judged (the ideal delay held the strong switch on)
     - -20.2 mV
   * - as above, and the output pmos xm7 cut from 25 to 14 units
     - not judged
     - -13.2 mV

So the design now feeds IK into VREF at all times and takes 11 units out of xm7, which leaves the
supply current and the second stage's current in closed loop as they were (about 14 uA, as during
EQ). The sink IS, which held the second stage at that current during CAL while xm7 carried 25 uA, is
no longer needed and is gone with its branch of the bias generator. The output switch closes in two
steps: a weak switch (0.5u/10u) at once and the strong one as its gate ramps through a 0.5u/80u pmos
into 0.15 pF, about 0.8 us to 2 V at tt. A first cut with a 0.5u/40u pmos gave 24.4 mV, since the
strong switch closed while VOA was still 21 mV under VREF. Its gate at first fell about 3 ns after
gy as CAL rose, and EQ, which rises with CAL, pulled VREF down by 116 mV through the switch in that
time, so CAL now pulls that gate down directly.

With these changes the powerup gave 14.2 mV at tt, 18.0 mV at ss_cold and 20.8 mV at ff_hot
(signoff sim powerup, nominal runs, schematics), with the supply current at 38.9 uA at tt
(39.5 uA before), the same code (32) and a residual of 0.290 mV. The calsw bench's charge step on
VREF went from +72.7 to -3.8 mV at the CAL rise and from -16.0 to -0.7 mV at the fall. The change
was read by a reviewer who had no part in it (doc/design_review.rst).

Run time
--------

The figures below were taken on this machine (8 cores), one thread for each ngspice run. A run
alone is faster than the same run inside the full sign-off run, where eight or more share the
cores, so each comparison below was made between runs started side by side.

.. list-table::
   :header-rows: 1

   * - Change
     - Before
     - After
   * - thermal node off in every npn13G2 unit (powerup at tt)
     - 110 s
     - 116 s, same figures
   * - the same at ff_hot
     - 178 s
     - 132 s, same figures
   * - KLU in the powerup (three runs side by side with the extracted core)
     - 476 s
     - 348 s, same figures
   * - powerup window ended at 44 us instead of 50 us
     - 178 s
     - 184 s
   * - clock edges of 20 ns instead of 2 ns
     - 178 s
     - 174 s
   * - largest time step of 100 ns instead of 50 ns
     - 178 s
     - 177 s
   * - one tc run at tt (a powerup at 27 C and the held-code sweep)
     - 128 s
     - 133 s
   * - xtrtol 7 in the powerups (powerup at tt, counted, not timed); taken back
     - 43,271 iterations, 10,794 time points
     - 27,050 iterations, 6,358 time points, same code and residual, but 12 of 83 powerups stopped
   * - xtrtol 7 in the powerup at tt, on the start-up block with resistor pull-ups; not taken
     - 169 s
     - 124 s, same code, residual and VREF, but 2 of the 33 powerups at tt stopped
   * - the same with steps of at most 20 ns instead of 50 ns; not taken
     - 169 s
     - 114 s, same code, residual and VREF, but 2 of the 33 powerups at tt stopped
   * - KLU in the start-up block's bench and startup_ramps (nominal run at tt, two side by side)
     - 334 s
     - 294 s, same row figures in both benches at tt (eight samples included)

A powerup at tt had 13,755 time points (3,299 of them rejected) and 41,962 iterations. Of its 150 s,
80 s went to loading the devices and 53 s to factoring the matrix, which KLU cut to 16 s, and the
search (16.5 to 28.5 us, the op-amp uncompensated and VOA swinging from rail to rail) took about 90 s,
six times the cost of a microsecond elsewhere. Ending the run earlier or softening the clock edges
saves nothing, since the time goes into the search. The three-clock bits lengthen the search by
half, which takes back much of what KLU and the thermal node saved.

The time steps of the search were set neither by the step limit nor by the edges alone: within
10 ns of each clock edge of the search the step fell to 3 to 50 ps for 150 to 300 points, and
trtol 30 or 70 changed no count. ngspice prints 'Reducing trtol to 1 for xspice 'A' devices': with
the logic's bridges and d_cosim in the circuit it truncates seven times tighter than its default on
every node. The control variable xtrtol sets the value used instead; with xtrtol 7 the powerup at
tt took 27,050 iterations instead of 43,271 and gave the same code at each bit, the same residual
(0.285091 mV), VREF 1.20392 V and READY at 41.504 us; xtrtol 3 took 33,260. In the full run on
a clean clone of commit 5c7562f, on the schematics, 12 of the 83 powerups then stopped with
'Timestep too small' at the bias generator's npn (xq3), 10 of them on mismatch samples at -40 and
27 C between 16.7 and 20.7 us, in the search, where none had stopped with trtol at 1. The looser
steps carry the bias npn past a point where Newton no longer converges. xtrtol is taken out again
until that stop is mended; with gmin at 1e-11 one of the failing cases ran (tt, 27 C, sample 4),
which is not enough to rely on.

The full sign-off run of signoff/bgr.toml took 4409 s (73 min) before these changes. In the CI run
of commit 2dd5c6b on a clean clone it took 3683 s (61 min), and the whole of .ci/run 73 minutes,
with the three configurations of the drawn blocks and their faults. That is inside the 120 minutes
that CI allows but over the 45 it is held to. The 83 powerups (a median of about 180 s each with
eight or more runs sharing the cores) take about half of it, and the single powerup_slow run at
ss_cold with AVDD 3.6 V, which starts near the end, most of the rest.

The .ci/run of commit 3351e2e on a clean clone, with nothing else on the machine, took 57 minutes:
about 7 for the build, the unit tests and the own rule check, 47 for the spec checks of
signoff/bgr.toml (2842 s, of which the 83 powerups took 20 minutes), and the rest for the three
drawn blocks. The .ci/run of commit b60fefa on a clean clone took 49 minutes (2483 s for the spec
checks of signoff/bgr.toml, with nothing else on the machine); it ended SIGNOFF OPEN for bgr and
failed on one fault build of bgr_core (fault builds racing, above). Both are still over the 45
minutes that CI is held to, and under the 120 that it allows. The saving of xtrtol (a third of
each powerup's iterations) waits on the stop at the bias npn.

The CI run of commit 6bff815 took 3007 s, still over 45 minutes. Its durations, taken from the run
folders of the .ci/run of b60fefa, add up to 301 minutes of one core, 126 of them the 83 powerups,
52 the twelve start-up block runs, 48 the tc runs and 40 the DAC count. signoff queues the runs of
a configuration in the order in which its rows first name their benches, the included limits'
rows first, so the two powerup_slow runs (387 and 414 s) started 34 minutes in and ran alone at
the end. Replaying those durations on eight cores gives 42.6 minutes for the queue as it was and
39.7 minutes with the rows of powerup_slow and startup_block first among the project's own rows.
In the start-up block bench the five 60 us runs took steps of at most 5 ns; at most 20 ns took the
bench at tt from 239 s to 135 s (two runs side by side) with the same row figures to within 0.1 mV,
which the replay puts at 36.6 minutes. Both changes are in commit fc03fde. A largest step of 50 ns
in the DAC count saved 22 % but moved its largest step by 0.011 mV, so it was not taken, and a
largest step of 2 us on the start-up block's 1 ms ramps (tried with 1 pF on the bias npn's
collector) stopped at 0.35 ms at the bias npn.

The stop at the bias npn with xtrtol 7 was looked at in one failing case (tt, -40 C, sample 1),
which stops at 17.7572 us in a copy of its run folder. The bias nodes are still at that point; VOA
is rising through 2 V after a decision. The stop came at the same time with 1 pF or 0.3 pF on the
npn's collector and with 2 pF on both cascode gate biases, and with itl4 at 100. It moved to 34.8 us
with 2 pF on vcn alone, and came earlier with gmin at 1e-11 (10.1 us) and with chgtol at 1e-12 or
1e-13 (6.8 and 2.3 us). ngspice names in 'trouble with' the last device that
reported a limited junction step, so the stop need not lie in xq3 itself. It is not mended, and
xtrtol stays out.

Copies of run folders that are simulated again by hand must take signoff's .spiceinit
(build/signoff/NAME/spice/.spiceinit, with num_threads=1), not the kit's: with the kit's file
ngspice runs two OpenMP threads, and with twelve such runs on the eight cores each took seven to
twelve times its usual CPU time.

The .ci/run of commit 9317c9a on a clean clone, with nothing else on the machine, took 47.6 minutes,
37 of them (2216 s) the spec checks of signoff/bgr.toml, against 41 in the run of b60fefa. It is
still over the 45 minutes that CI is held to. In that run the stb bench at tt found no operating
point on the schematics with the 1 Tohm shunt that the extracted loop needs, which took
phase_margin, loop_gain_1k, loop_crossover and the Miller capacitor fault with it. The shunt is now
set for signoff/bgr_loop.toml alone ([spice] options), and the two benches are as before; `signoff
sim signoff/bgr.toml stb psrr` then met all four rows at the three corners (phase margin 62.5 to
67.1 deg) and bgr_loop gave the same figures as with the shunt in the decks. The whole .ci/run was
not repeated after that change. Sample 1 of the start-up block at tt stopped at the bias npn 24 us
into its DVDD-ramp run, with gmin at 1e-11, so its four mismatch rows are open.


The own rule check (checks/own_rules.py) took 6.9 minutes of every CI run, 410 s of it for the
substrate ties of bgr_core: the Minkowski sum of its tie ring, 1124 points with holes, with the
445-sided circle of 20 um took 380 s. The sum distributes over a union, so the ties are now split
into their convex parts, each summed with the circle and the results merged. On bgr_core at a
radius of 2 um the two ways gave the same region (an XOR of zero area), the unit tests of the
check pass, and the check of the three drawn blocks takes 2.8 s.

The .ci/run of commit a010f29 on a clean clone took 52.4 minutes, 2925 s of them the spec
checks of signoff/bgr.toml, with the startup_ramps bench added (about 90 s a corner). Two other ngspice runs shared the
machine for its first nine minutes. The two runs of that day before it, alone on the machine, took
44.2 and 44.4 minutes. Its verdicts: bgr and bgr_loop open (every failure on the pending list),
bgr_core, ota_pair and trim_dac passed.

The .ci/run of commit 72c6bb6 on a clean clone, with nothing else on the machine, took 78.0
minutes (4679 s), 72 of them (4339 s) the spec checks of signoff/bgr.toml, with the model bench at
three corners, the logic bench, the flow and two more faults added (about 12 minutes of one core in
all, and 113 s for the three faults). It ended with bgr and bgr_loop open, every failure on the
pending list, and bgr_core, ota_pair and trim_dac passing. That is over the 75 minutes that CI is
held to, and under the 120 that it allows. Every run was slower than in the runs recorded above: a
powerup at tt took 151 s with eight side by side, against 98 s in the CI run of 9317c9a, and the
slow powerup at ss_cold more than 13 minutes, against 387 to 414 s. An earlier .ci/run of commit
bd99a2d, with two to three ngspice runs of the datasheet beside it for its first hour, took 85.8
minutes with the same verdicts. The DAC count's mismatch samples and the comparator bench, which
are named late among the project's own rows, started about 60 minutes in and set the end of the
spec checks. The cost stays to be cut in the benches themselves (xtrtol and KLU wait on the stop
at the bias npn, below).

The .ci/run of commit bf9ed4f on a clean clone, with nothing else on the machine, took 73.0 minutes
(4382 s), 67 of them (4026 s) the spec checks of signoff/bgr.toml, but it exited 1 on a fault that
a start-up block change left uncaught, and that change was taken back (stops at the bias npn,
below). The .ci/run of commit 4791e05, with that change taken back, took 76.7 minutes (4603 s) on a
clean clone with nothing else on the machine and exited 0 (bgr and bgr_loop open, every failure on the
pending list, faults 3 of 3; bgr_core, ota_pair and trim_dac passed), still over the 75 minutes.

In that run of 4791e05 the runs of signoff/bgr.toml took 552 minutes of one core, and the spec
checks ended 71.1 minutes after they began, against 69.0 for the runs spread evenly over eight
cores. The eight DAC count samples of dac_step_ratio and the comparator bench, named late among the
project's own rows, started last and set the end. A replay of those durations on eight cores, in
the order in which signoff queues them, gave 71.1 minutes as run and 69.7 minutes with the rows of
the DAC count and the comparator bench moved up after those of powerup_slow. That order was in
signoff/bgr.toml for the second attempt at the stop at the bias npn, and went back with it (below).
KLU in the start-up block's bench took about 5 more minutes of one core off in that attempt, but
its eight samples at tt then ran to the end where four of them had stopped early.

The .ci/run of commit 44fd2f3, whose circuits, benches and sign-off configurations are those of
4791e05 and which changed only the datasheet and the design review, took 113.6 minutes (6815 s) on a
clean clone with nothing else of that session running, and exited 0 (bgr and bgr_loop open, every
failure on the pending list; bgr_core, ota_pair and trim_dac passed). Its spec checks of
signoff/bgr.toml took 6262 s, against 4267 s in the run of 4791e05 and 4477 s in that of a58951d
(below). That is over the 75 minutes that CI is held to and 6.4 minutes under the 120 that it
allows. The cause of the slower run was not measured. The machine reported an Intel Xeon at 2.00
GHz.

The CI run of commit 1a80a14, the datasheet change above and its minutes, did not finish within
the 7200 s that CI allows. On this machine a powerup at tt alone then took 272 s for 43,457
iterations, 215 s of them loading the devices, where the runs recorded above took 98 to 151 s with
eight side by side. In the .ci/run of 44fd2f3 the runs of signoff/bgr.toml took about 800 minutes
of one core (powerup 346, tc 130, DAC count 118, start-up block 93), and eight of them ran at every
moment until the last five minutes, so only less work could shorten it.

The start-up block's bench carried the core on VREF, and its 216 npn units took two thirds of each
run, although in the threshold runs VREF is held at 1.2 V by the bench's 1 kohm source and the core
only loads it. The core is now left out of benches/startup_setup.spice. The runs that need it, the
2 ms with AVDD held at 2.3 V and the four kicker runs, whose figures no row judges, moved to the
design bench startup_kick (signoff sim only). A nominal run at tt then took 56 s alone, against
174 s with the core, and gave the same thresholds to the last printed digit. In signoff sim
startup_block at tt the ten runs took 66 to 76 s each, against 372 to 513 s in the CI run of
44fd2f3, and samples 1, 2, 5 and 6, which had stopped at the bias npn, ran through, so all eight
met the four mismatch rows (AVDD rising at 2.519 to 2.600 V and falling at 2.421 to 2.500 V, DVDD
good rising at 0.989 to 1.016 V and falling at 0.947 to 0.973 V). The nominal runs at ss_cold and
ff_hot and the run at 3.6 V gave the figures of that CI run. signoff sim at those corners also ran
samples that no row takes, and sample 4 at ss_cold (26.7 us) and sample 1 at ff_hot (0.707 ms)
stopped. startup_ramps, on the same bench circuit, met its rows at the three corners.

ngspice's default reltol of 1e-3 was tried in the powerups. The 33 runs at tt gave the same code,
residual and VREF to the last printed digit in 0.45 of the time, but at ss_cold one run of 25 (125
C, sample 4, at 24.0 us in the search) and at ff_hot four of 33 (3.8 to 5.8 us, on the supply ramp)
stopped at the bias npn. With 5e-4 and with 3e-4 one of those five stopped again. In the start-up
block's bench (with the core) reltol 1e-3 stopped the run at 3.6 V and four samples, and in the DAC
count at tt it moved the largest step by 8 uV. It is kept only in powerup_slow, whose two runs in
the sign-off (tt with DVDD first, ss_cold at 3.6 V) and the other two of signoff sim at those
corners ran through with the same figures as at 1e-4, in 0.65 to 0.74 of the time. xtrtol 2 in the
powerups gave the same figures on the eight runs that ended, but its saving could not be told apart
from the load of the other runs on the machine, and it was not taken. The DAC count takes steps of at most
20 ns instead of 10 ns, which took a run at tt from 318 s to 265 s (two side by side) and moved the
largest step by at most 2.4 uV on the seventeen runs of the sign-off (signoff sim dac at tt, and at
ss_cold and ff_hot without samples).

The .ci/run of commit 2c0eb2d, which made these changes and starts the five configurations side by
side (make test), took 78.9 minutes (4731 s) on a clean clone and exited 0 (bgr and bgr_loop open,
every failure on the pending list; bgr_core, ota_pair and trim_dac passed). Its spec checks of
signoff/bgr.toml took 4519 s against 6262 s in the run of 44fd2f3, and its runs about 590 minutes of
one core (powerup 288, tc 105, DAC count 87, comparator bench 37, powerup_slow 28, start-up block
14). The four configurations of the drawn blocks had ended within its first ten minutes. It is still
over the 75 minutes that CI is held to. signoff queues the two powerup_slow runs, about 14 minutes
each, after the powerups, the DAC count and tc, so they started 56 minutes in.

Stops at the bias npn
---------------------

Every 'Timestep too small' of the whole-circuit and start-up benches names the bias generator's
npn (xq3), and each run that stops does so again in a copy of its run folder. The cases below were
run on copies of the run folders of the CI run of commit 9317c9a.

With xtrtol 7, 19 of the 83 powerups stopped. Those that ran took 71 s on average with eight side
by side, against 98 s in the CI run, so xtrtol would take about a quarter off the powerups. In the
powerup at ff_hot, -40 C, sample 6, which stopped at 5.1 us, the inner nodes of the start-up
block's pull-up of four 120 um PMOS in series (g2, g3) went to -9 and -10 V while AVDD was below
a threshold, and the kicker's pull-up nodes to -0.4 V. Both PMOS of such a node are off then, and
the node takes the charge that the device model's charge partition hands to a floating drain. With
the four devices as one of 480 um, in a copy, that run went past 5.1 us and stopped at 20.7 us.
With that change, 18 of the 19 runs stopped again with xtrtol 7, every one in the search, 150 to
280 ns after EQ fell, while VOA slewed up; with xtrtol 3, one of the 19 stopped. The bias nodes
were still in the last points before each stop. With xtrtol 7 and abstol at 1e-10, 12 of the
first 34 runs stopped, the nominal run at ss_cold among them.

The stop moves with anything that changes the path of the solution:

- KLU in the DAC count (a fifth faster) stopped it at tt, 27 C, sample 1 at 7.3 us. gmin at
  1e-11 or abstol at 1e-11 carried that run through, with the same largest step to 0.1 uV. So did
  ideal capacitors for the cap_cmim, or no capacitor on the npn's collector, but those change the
  order of the mismatch draws, so they ran another sample.
- abstol at 1e-11 in the start-up block bench carried sample 1 at tt past its stop, and all eight
  samples then ran, but the nominal run at tt then stopped 373 us into the AVDD ramp. That deck ran
  through when twelve more node voltages were saved.
- 1 Gohm from the npn's collector to ground, a tenth of the conductance of its current source, did
  not help the 19 powerups.

The cause is not found. None of these changes went into the benches, which keep the settings of
the CI run of 9317c9a, so xtrtol, KLU in the DAC count and the extracted core in signoff/bgr.toml
still wait on it.

When the keeper went onto VREF and the sink branch left the bias generator, the mismatch draws moved,
and the start-up block's bench at tt stopped at the bias npn on samples 1, 2, 5 and 6, each in
another of its runs (signoff sim startup_block at tt). Sample 6 stopped 9.9 us into a 10 us AVDD
ramp as REL rose, with every bias node steady in the last points. A copy of that run alone, which
took 5 s, ran through with no rshunt, with the default gmin, with trap or with KLU, and stopped
again with itl4 at 50. KLU in the whole bench carried samples 2, 5 and 6 and the nominal runs,
but sample 1 then stopped at 795 us, so it was not taken either. A second try in the deck itself
(reset, then KLU, then trap, for a run that ends early) carried all four stopped samples through,
with the mismatch draws unchanged, but signoff counts a run whose log holds the first stop as
failed, so the retry was taken out again.
With the npn's thermal node taken off the kit's VBIC instance in a scratch copy of the model file,
samples 1, 5 and 6 ran through and sample 2 stopped at 10.0 us, and a powerup at tt whose clock came
from a digital oscillator stopped at 17.0 us with or without the thermal node, so the thermal node
is not the cause either.

The CI run of that commit then stopped the comparator bench (dac_cmp) at ff_hot at the bias npn,
60 ns after CAL rose, in two of its runs (the kicker's node in one). CAL rose in 2 ns at the input
of the kit buffer that drives it. With a 20 ns or 100 ns edge there, with or without gmin at 1e-11,
copies of that run went through, their figures within 0.03 uV of each other, so the bench now raises CAL in
20 ns.

The npn is where ngspice reports the stop, not where Newton fails. To see the iterations, ngspice 45
was built from its source in a scratch folder with two prints added, one for each junction whose
step the VBIC load limits (with the proposed and the previous voltage) and one for every node that
fails the convergence test. That build was run on the start-up block's sample 2 at tt, which stops at
277.93 us of the 1 ms AVDD ramp (AVDD at 0.85 V) with the installed ngspice and with this build alike,
in a reproducer of 12 s that holds the first run of the bench alone:

- The first step that failed (108 ns, after an accepted one of 77 ns) failed in the start-up block.
  Within its 100 iterations ibsn, prn, top, ta and oa moved by volts from one iteration to the next
  (prn to 6.8 V, ta to -16 V), and the inner nodes of the series stacks (g1 to g3 of the four long
  PMOS of the bias-good pull-up, r0 to r2 of the REL gate's PMOS stack, gs and gs2) by tens to
  hundreds of volts. Every device there runs in weak inversion at that supply.
- ngspice retries each failed step at an eighth of its length from the last iterate of the failed
  attempt, not from the last accepted point, so each retry started from the same wild values and
  failed the same way, down to 2.5e-19 s.
- The kit's MOS models (PSP 103 through OSDI) contain no voltage limiting, so no MOS reports a
  limited step. In the last attempts the npn's internal junctions were proposed at -184 V and
  18,537 V, and xq3 was the last device whose junction step the VBIC load limited, which is the
  device that 'trouble with' names.

The same build ran samples 1, 5 and 6 of that bench through, and a second build made like the
installed one (GCC 14, with the predictor and CIDER) ran sample 1's stopping run through, so the
stops also depend on rounding.
The pattern above names what the circuit contributed: nodes that only devices in weak inversion
hold (the inner nodes of series stacks, most of all), and a strong device that switches a node of
a few fF (the kicker's kon, 3 fF, driven by a 1u/1u PMOS).

Three changes were made to remove those nodes and edges from the start-up block, and were taken back
after the .ci/run described at the end of this section:

- The bias-good pull-up, four 0.5u/120u PMOS in series, became one 0.5u/480u device, so that no
  inner node was left between devices that are both nearly off.
- REL became a NOR of four pull-downs against a current-source load (a 2u/16u PMOS copy of pb, 0.5 uA),
  in place of a stack of four PMOS. The load is off until IBS flows, and any one pull-down beats it.
  REL then rose 3.0 us after AVDD crosses the rise point at tt, against 2.2 us.
- The kicker's PMOS that drives kon became 0.5u/4u instead of 1u/1u. A reading of the change later
  found that the slew of ok sets kon's edge either way (10 to 30 ns by hand estimate), so this one
  does little (design review, N5).

The bench of the start-up block loads IB from an ideal source at AVDD minus 1.1 V and IZ and IK
from sources at 0.7 V and 1.2 V, which forward-bias the drain junctions of the bias outputs while
AVDD is low (IB sits at -1.1 V with no supply). In the attempt they were a diode-connected PMOS as
in the op-amp, a diode-connected NMOS, and 120 kohm. With the bench change alone, samples 4 and 8
stopped in place of 1, 2, 5 and 6.

With all of them, signoff sim startup_block at tt ran the nominal run, the 3.6 V run and the eight
samples through with no stop, and the four mismatch rows were met: the AVDD rise point 2.526 to
2.590 V, the fall point 2.426 to 2.488 V, the DVDD-good rise 0.984 to 1.014 V and fall 0.941 to
0.971 V. The startup bench met its rows at the three corners. In the startup_ramps bench the count
of ramps with one REL edge compared a mean times a count with 1, which is not exact in floating
point; with the changed block at tt it counted two of four ramps as bad that had one edge each,
and the count is now rounded.

With xtrtol 7 in the powerups, on the circuit before these changes, all 33 powerups of signoff sim
powerup at tt ran through (132 s median with seven side by side). On the changed circuit the whole
set of 83 with xtrtol 7 took 15.8 minutes with eight side by side, and 81 ran through. Two stopped:
tt, -40 C, sample 3 at 2.24 us, with AVDD at 0.74 V in its ramp, and ff_hot, -40 C, sample 5 at
20.0 us, in the search. The instrumented build (GCC 14) carried the first of them past its stop, and
its iterations at 2.29 us show the same kind of failure at low supply: within one attempt AVDD itself
moved by 17 mV through its 1 ohm source, IB went to -1.06 V and IZ to -0.15 V, which forward-biases
drain junctions for an iteration, while every device was in weak inversion. xtrtol therefore stays
out of the powerups.

The comparator bench at ff_hot with CAL raised in 2 ns, as before the bench was given 20 ns, still
stops 60 ns after the edge (30.00006 us), and a copy of that run alone stops again in 102 s. The
instrumented build ran it through, but its iterations after the edge show where the failing attempts
begin: the inner node of the kit buffer that drives CAL (net1 of sg13g2_buf_1) went from 1.21 V to
-1.35 V in one iteration of an 0.8 ns step, then CAL and the trim bits' buffers did the same, and
only in the later, shorter retries were the core's npn junctions proposed at -1.7 V. So the stops
begin wherever a node is driven hard or held weakly, in MOS devices that do not limit their steps,
and the bench keeps its 20 ns edge.

KLU was tried again in the two benches that had stopped with it. In the start-up block's bench, on
the changed block, at tt
(the nominal run, the 3.6 V run and the eight samples) every run went through and every row figure
was the same as without KLU to 1 uV, and so did the eight samples at ss_cold and at ff_hot (runs of
the bench with samples at those corners, made only for this). Its nominal run at tt took 260 s with
KLU against 290 s without, side by side, a saving of under a minute of CI. It went into the shared
setup of both benches in the second attempt, once startup_ramps had been run with it (run time),
and went back with that attempt. In the DAC count every
one of its 17 runs went through, and the nominal runs at the three corners and three temperatures gave the same step and range to 0.1 uV,
but samples 5, 7 and 8 at tt moved by 0.6 to 1.1 % in their largest step (sample 5 from 1.316 to
1.326 times the mean step, against the limit of 1.3 of the pending row dac_step_ratio). That is more
than a tenth of the margin of a row that is already missed, so the DAC count keeps the default
solver.

The .ci/run of commit bf9ed4f, which carried these start-up block changes, on a clean clone with
nothing else on the machine, took 73.0 minutes (4382 s) and exited 1. It met every row that it
judged except dac_step_ratio, and the four mismatch rows of the start-up block among them, but one of its three faults was not caught. In the
fault build of the DAC's bit 3 typed at the size of bit 2, the model bench at ss_cold exited with an
error: the transistors' held-code sweep, run up and down in temperature from 25 C, gave 1.1996 V one
way and 1.6975 V the other at 20 C, so the sweep had found a second operating point of the whole
circuit with VREF high, and residual_offset_model gave no value to fail. With the start-up block of
before, the same fault was caught in the .ci/run of commit 72c6bb6. The start-up block and the
bench loads were then taken back (commit 804257c), and the four mismatch rows went back on the
pending list. The rounding of startup_ramps stayed (signoff sim startup_ramps at the three corners
on the restored block counted no ramp as bad). This was the first attempt at the stop through the
circuit.

The second operating point was not one of the circuit. The sweep deck of that fault build, run
again by hand, gave 1.18675 V from a fresh operating point at 20 C, as the start-up block of
before had. The sweep up took 1.1996 V for its first point and drifted to 1.13 V by 50 C, and the
sweep down, which began from the end of the sweep up, needed ngspice's transient operating point
and settled at 1.6975 V with the op-amp's first stage collapsed. At reltol 1e-4 Newton stopped on
those points once its steps were under the tolerance, tens of millivolts from the solution. With
reltol at 1e-5 both sweeps of that fault build gave 1.18675 V at 20 C, and every point agreed with
the sweeps on the start-up block of before to 0.1 uV. A sweep of the design at tt took the same 35 s
either way (the fault build's took 27 s against 68 s), and at reltol 1e-4 that sweep too was 47 uV
off at 95 C. The second attempt ran the held-code sweep (benches/tc_sweep.sp) at reltol 1e-5.

The start-up block changes then went back in, with the reviewer's proposals N2, N4 and N6 (a 0.5u/4u
REL load, the DAC's diode and 105 kohm as the bench loads of IZ and IK, and rounded edge counts in
startup_block), and signoff sim startup_block at tt stopped sample 5 in its kicker run at 10.96 us.
The instrumented build showed the first failing iterations at YB of the level shifter that takes
REL to DVDD (lvldn), which swung between 0.64 and 0.94 V from one iteration to the next, with REL at
1.45 V. The 0.5 uA load charged the 0.3 pF that REL carries from its 20 Mohm resistor at 1.7 V/us,
so the shifter's keeper loop sat near its trip point for about a microsecond. A copy of that run
went through with a load of 1, 2 or 4 uA. The load became 2u/4u (2 uA), which only flows while
a pull-down holds REL low.

With xtrtol 7, two powerups at tt, -40 C, stopped 2.24 us into the supply ramp, with AVDD at
0.74 V. From 1.7 us on, bbad, gs, gs2 and ibsn had gone to -0.3 to -0.5 V. Their pull-ups were PMOS
of 480 um and 200 um with their gates at ground, and as AVDD neared the threshold each channel took
its charge from the drain, which is how the model shares the channel charge between source and
drain, and pulled the light drain node down with it. Those pull-ups became 20 Mohm rhigh resistors,
which conduct at any AVDD, and the pull-up of the bias generator's start-up node (kick), which a
200 um PMOS had pulled to -0.37 V, a 10 Mohm one. A copy of the stopped powerup then ran past the
point, with no node under -50 mV outside switching edges. A reviewer who had no part in the
change found that 20 Mohm on kick, with the 0.3 pF that the resistor itself carries, started the
bias at ss_cold 11.51 us into a 10 us ramp (design review, N7); with 10 Mohm the bias bench gives:

.. list-table::
   :header-rows: 1

   * - Bias bench
     - PMOS pull-up (as landed)
     - 10 Mohm pull-up
   * - bias started on a 10 us ramp, tt
     - 7.96 us
     - 5.42 us
   * - bias started on a 10 us ramp, ss_cold
     - 9.56 us
     - 7.95 us
   * - bias started on a 1 ms ramp, tt
     - 415.9 us (AVDD 1.373 V)
     - 415.3 us (AVDD 1.370 V)
   * - bias block supply, tt
     - 6.01 uA
     - 6.11 uA

IB, IZ, IBS and IK are the same to their five printed digits at tt and at ss_cold.

A 20 Mohm rhigh of 6160 um carries about 0.3 pF of its own, so on a 10 us supply ramp ibsn and bbad
followed AVDD about 3 us late, and the bias could start before they read bad. top was then not
precharged, the detectors read good too early, and in signoff sim powerup at tt the logic-side REL
rose at 8.01 us, with DVDD at 0.962 V, under the DVDD-good rise point of 1.012 V (10.27 us in the
CI run of 4791e05). Both pull-ups became 5 Mohm (1540 um, a sixteenth of the time constant), and
their sinks xmqn and xmgn 8u/4u (2.3 uA at tt, at least three times the pull-up at every corner),
with xmgt and xmgg widened to 2u/1u to carry it. REL then rose at 10.07 us at tt, 12.96 us at ss_cold
and 8.57 us at ff_hot, against 10.27, 12.87 and 8.76 us as landed, and READY at 41.5, 44.5 and
40.5 us as before (signoff sim powerup, nominal runs). The two pull-ups take 1.3 uA from AVDD in
operation (5 Mohm each at 3.3 V).

With 20 Mohm pull-ups, signoff sim startup_block at tt ran its ten runs through, with and without
KLU, and met the four mismatch rows. With the 5 Mohm pull-ups and 10 Mohm on kick it did so again
(with KLU): the AVDD rise point 2.528 to 2.605 V and fall point 2.430 to 2.506 V, DVDD-good rising
at 0.997 to 1.021 V and falling at 0.954 to 0.978 V, and REL 2.05 to 2.11 us after AVDD crossed the
rise point (2.2 us as landed). The startup and startup_ramps benches met their rows at tt, and so
did the 33 powerups at tt, none of which stopped (READY at 41.5 us, residual offset at most
0.398 mV, supply current 39.97 uA against 38.88 uA in the CI run of 4791e05). Every
mismatch draw after the bias generator's start-up moved with the change of device there, and
signoff sim dac at tt gave a largest step of 1.056 to 1.114 times the mean on the new draws, under
the limit of 1.3 that sample 5 of the old draws exceeded (1.316), so the row dac_step_ratio is met
on this set of samples. The spread that gave 1.316 is still in the design (uneven DAC steps under
mismatch, above).

With 20 Mohm pull-ups and 10 Mohm on kick, signoff sim powerup and startup_block at ss_cold and at
ff_hot, and startup and startup_ramps at ss_cold, met every row and stopped no run, mismatch
samples included (those benches run more samples at those corners than the sign-off run does).
READY rose at 44.5 us at ss_cold and 40.5 us at ff_hot, the residual offset stayed within 0.404 mV, and the start-up block's
samples kept their thresholds within the limits, the closest being the AVDD fall point at 2.349 V
and DVDD-good falling at 0.925 V, both at ff_hot. After the change to 5 Mohm only the nominal
powerups at ss_cold and ff_hot were run before the sign-off run.

The core bench, which swept up and down from 25 C because no operating point was found at -40 C
with the passives at either end of their corners, ran in the second attempt at reltol 1e-5 and
swept once from -40 C. At ss_passives_bcs a copy at reltol 1e-4 with ngspice's optran settled at 1.0962 V at
-40 C instead. The changed bench (signoff sim core, at the three corners and the six crossings of
make crossings) found every operating point from -40 C, with VREF at mid-scale 1.1985 to 1.2131 V.

Powerups at tt with xtrtol 7 then stopped on two other samples at -40 C (1 and 8), at 2.243 us. The
first wild iterations were now at the trim DAC's inner nodes (s0 to s5, sh) and at the level
shifters' outputs, with AVDD at 0.756 V, where none of the DAC's sinks and switches conducts, in a
step of 50 ns, the largest that the bench allowed. With the largest step at 20 ns that run went
through, and the nominal powerup at tt took 114 s with xtrtol 7 and 20 ns, 124 s with xtrtol 7 and
50 ns and 169 s with neither, side by side, with the same code (32), residual (0.290465 mV) and VREF
(1.204145 V). But signoff sim powerup at tt with xtrtol 7 and 20 ns stopped two more samples at
-40 C, sample 4 at 2.437 us in the ramp and sample 8 at 21.0 us in the search, so xtrtol stays out
of the powerups and their steps stay at 50 ns. The nodes that float below a threshold's worth of
AVDD (the DAC's inner nodes, the level shifters) are the next place to look.

These changes were the second attempt at the stop through the circuit (commits 81257b9 and
a58951d). The .ci/run of a58951d on a clean clone, with nothing else on the machine, took 80.9
minutes (4851 s) and exited 1 (bgr failed, bgr_loop open, bgr_core, ota_pair and trim_dac passed).
The spec checks of signoff/bgr.toml took 4477 s, against 4267 s in the run of 4791e05 with the
start-up block's stopped samples ending early and the rows in their old order. They met 44 of 47
items, the four mismatch rows of the start-up block and dac_step_ratio among them, but two runs gave
no value, which left three items without a figure:

- the powerup at ff_hot, -40 C, sample 5 (offset_residual), which stopped at 9.41 us with 'Timestep
  too small' at the bias npn, without xtrtol, on the new mismatch draws;
- the model bench at ff_hot (model_match and residual_offset_model), where the op-amp's held sweep
  at code 33 ran away to X - Y of -240.5 V, so the servo did not hold the output.

With residual_offset_model failing on the design itself, the DAC fault could catch nothing. There
was no time left in that session to find either cause, so every circuit, bench and configuration
change of the attempt was taken back, and the design is that of commit 4791e05 again, with its
pending list. The findings above stand. The model bench's op-amp sweep includes the bias generator,
whose start-up pull-up the attempt had changed. Neither failure has been looked at yet, and both are
where the next attempt starts.

Operating points of the model's block runs
------------------------------------------

The model bench (benches/model.py) takes the op-amp's X - Y at every code from dc sweeps of the
op-amp with its bias and DAC, VREF forced at the core's balance and a servo that moves INN until
the output sits at VREF. Four failures were met on the way (signoff sim model at the three corners
and on the DAC fault, before the commit that added the model):

- With CAL raised before a fresh operating point, the op-amp at -40 C and tt settled with X - Y at
  19.35 mV at code 32, where a run that first solved the loop at CAL low and then raised CAL gave
  0.003 mV. A fresh point with CAL high can find another state of the bias. One dc sweep now walks
  the code through every value with CAL low, turns CAL on at code 0 over ten steps and walks the
  code up again, so that every point starts from a solved neighbour.
- Sweeps that followed another temperature in the same ngspice run stopped with 'Timestep too
  small' at the bias npn (xq3, at 65 C, CAL high, code 22), where a fresh run at 65 C went through
  in 2 s. Each temperature now has a run of its own. With reltol at 1e-5 the fresh run at 50 C
  stopped at the same npn, so the deck keeps 1e-4; X - Y is read on the servo's output node,
  near 0 V, so the relative tolerance costs it nothing.
- The first operating point at -40 C stopped at the bias npn at ss_cold and on the DAC fault at tt.
  rshunt at 1e12 carried the fault case, and gmin at 1e-11 with it the case at ss_cold. Optran
  and higher iteration limits did not.
- With a servo gain of 1e4, seven of the twelve sweeps at ff_hot jumped at code 34 to a state with
  INN 321 V from INP, which the bench refused (the servo must keep X - Y within 20 mV). A servo
  bounded by tanh lost the first operating point everywhere. A gain of 100 leaves the output within
  0.2 mV of VREF, which moves X - Y by well under a microvolt, and carried all six failing cases.

With these changes the bench runs at the three corners in 1.5 to 2 minutes each (about 40 s for the
core over temperature, 25 s for the twelve op-amp runs, a few seconds for the model in Icarus, and
the held-code sweep of the transistors). The flow of the logic takes 80 to 90 s on three cores, and
the logic bench with its reset test about 6 s.
