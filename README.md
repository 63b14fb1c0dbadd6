# hibernate-wake-detector: 125 kHz LF wake-up receiver on IHP SG13G2

This is hard IP for a sensor-node chip that sleeps most of the time: a 125 kHz on-off-keyed
wake-up receiver in IHP SG13G2 (sg13_lv devices, rhigh resistors, cap_cmim capacitors) for a
1.08 to 1.32 V supply and −40 to 105 C. The coil's carrier reaches the pins differentially, a
constant-gm bias sets every current, a two-stage AC-coupled preamplifier with rhigh loads gains
about 30 dB by resistor ratio, a gate-driven four-quadrant multiplier in weak inversion squares
the signal, a passive low-pass keeps the Manchester envelope and a continuous-time comparator with
hysteresis gives DATA. At every power-up a SystemVerilog successive-approximation search, run in
ngspice through d_cosim, trims the combined multiplier and comparator offset with a 6-bit current
DAC and then applies a fixed threshold step. Within 1 ms of enable the receiver is biased,
calibrated and ready on an 8 uA budget.

```
 coil L-C-R, Q = 20 (off-core)
 INP/INN ─► input   ─► stage 1 ─► coupler ─► stage 2 ─► coupler ─► followers ─► multiplier ─► low-pass ─► comparator ─► DATA
            coupler    x6.4       (short)    x6.2       (short)    PMOS, well   x = y, squarer  2 poles    hysteresis,
            (short)                                                on          rhigh adders    25 kHz     Schmitt output
                                                                   VCM_FOLLOWER   (drawn)
                                                                                      ▲
                                                       trim DAC 6 bit ────────────────┤ threshold step with THR_EN after the search
 bias: constant gm, rhigh, start-up ─► NBIAS, PBIAS, VCM, VCM_FOLLOWER, ENB, BIAS_OK
 calibration logic (SystemVerilog, d_cosim): CLK 32.768 kHz, EN, BIAS_OK, CMP ─► TRIM[5:0], CAL, THR_EN, HYST_EN, READY
```

## Results

Every figure below comes from the clean-clone run of `.ci/run` on 2026-12-25 (commit c01476a, "Four
runs stopped with a NaN in the solution ..."), which ended with SIGNOFF OPEN for the receiver and
SIGNOFF PASS for the drawn multiplier. The receiver is simulated as transistors, with the
calibration logic in Icarus through d_cosim; every leaf cell is its schematic except the
multiplier core, which is the netlist extracted from its layout (so the figures are "schematic
with the extracted multiplier"). The corners are tt (tt, 1.2 V, 27 C), slow (ss, 1.08 V, −40 C,
resistors and capacitors wcs) and fast (ff, 1.32 V, 105 C, bcs). Rows marked "(pending)" stand in
`signoff/pending` with their reasons.

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| decode: bit errors, 1 mV peak | 0 | 0 | 0 | 0 | decode |
| extra DATA edges after READY | 0 | 0 | 0 | 0 | decode |
| missing DATA edges after READY | 0 | 0 | 0 | 0 | decode |
| valid window around 0.9 of a half-bit (us) | printed | 103.8 | 64.4 | 101.9 | decode |
| threshold (mV peak) | 0.3 to 0.8 | 0.4945 | 0.3718 | 0.6505 | threshold |
| threshold, 20 mismatch samples at tt (mV) | 0.3 to 0.8 | 0.418 to 0.554 in 18 samples, codes 24 to 39; samples 17 and 19 stopped in ngspice (pending) | | | threshold |
| threshold at ss, 1.08 V, 105 C and ff, 1.08 V, 105 C (mV) | 0.3 to 0.8 | | 0.6837 | 0.7511 | threshold |
| quiet at those two crossings: DATA edges in 2 ms | 0 | | 0 | 0 | quiet |
| uncalibrated threshold (mV) | printed | 0.5466 | 0.4454 | 0.7100 | uncalibrated |
| trim code found, of 0 to 63 | | 31 | 30 | 31 | decode |
| quiet: DATA edges in 2 ms | 0 | 0 | 0 | 0 | quiet |
| ready: worst of 10 us ramp, 500 us ramp, EN step, EN pulse (us) | 1000 | 822.8 | 852.3 | 823.5 | ready |
| bias start-up (us) | 100 | stopped in ngspice (pending) | 19.4 | 10.4 | bias_startup |
| active current, analog (uA) | 8 at tt | 6.64 | 3.51 | 13.98 | supply |
| power-down current, analog, worst of VDDD at VDD and 0.1 V above and below (nA) | 200 at fast | | | 192.1 | powerdown |
| brown-out: READY again after the supply's return (us) | 1000 | 810.3 | 810.4 | 810.4 | brownout |
| brown-out: bit errors of the 4-bit burst after it | 0 | 0 | 0 | 0 | brownout |
| threshold after a 5 ms supply ramp, 5 mismatch samples at tt (mV) | 0.3 to 0.8 | 0.438 to 0.506, codes 27 to 39 | 0.371 | 0.643 | ramp_threshold |
| decode at ss, 1.08 V, 105 C / ff, 1.08 V, 105 C: bit errors, extra, missing edges | 0 | | 0, 0, 0 | 0, 0, 0 | decode |
| extra and missing edges at ff, 1.32 V, −40 C | 0 | | | 0, 0 | decode |
| decode, 1 mV, 5 mismatch samples at slow: bit errors (codes) | 0 | | 5, 0, 2, 2, 0 (32, 35, 28, 25, 40) (pending) | | decode |
| extra and missing edges in those samples | 0 | | 0, 0 | | decode |
| decode at 10 mV peak: bit errors | 0 | 5 (pending) | | | decode |
| host's edge-timing decode, 25% tolerance: bit errors of 8 | 0, stretch | 0 | 8 | 0 | decode |
| the same at ss, 1.08 V, 105 C / ff, 1.08 V, 105 C / ff, 1.32 V, −40 C | 0, stretch | | 8 | 8, 8 | decode |
| gain, pins to multiplier gates, 125 kHz | printed | 30.4 | 30.7 | 28.8 | gain |
| I_B·R_B/(U_T·ln 8) | printed | stopped | 1.20 | 1.28 | bias_startup |
| comparator hysteresis (mV) | printed | stopped | 1.09 | 1.48 | comparator |
| multiplier conversion, drawn cell alone (uV/mV²) | printed | 13.3 | 22.4 | 7.27 | multiplier |
| multiplier offset, drawn cell alone, no mismatch (trim units) | ±1 | 0.00 | 0.00 | 0.00 | multiplier |
| model threshold (model, mV) | | 0.503 | 0.381 | 0.639 | model |
| model against transistors (%) | 20 | 1.63 | 2.40 | 1.74 | model |
| model threshold at tt, 1.2 V, 105 C (model, mV) | 0.3 to 0.8 | 0.646 | | | ber |
| bit error rate at 0.6 mV peak, tt, 1.2 V, 105 C, 30,000 bits (model) | 1e-3, stretch | 0.955 (missed) | | | ber |
| logic bench: failed checks in 1367 cases | 0 | 0 | | | logic |
| reset test: unknown output bits in 363 checks | 0 | 0 | | | logic |
| logic flow: routing violations | 0 | 0 | | | flow |
| logic flow: worst setup and hold slack of slow and fast, 5% derate (ns) | 0 | 3049.7, 0.114 | | | flow |
| logic leakage in power-down, 125 C slow Liberty (nW) | printed | 123 | | | flow |

The threshold's margin at the hot, low-supply crossing is thin: 0.7511 mV at ff, 1.08 V, 105 C
lies 0.049 mV (6%) below 0.8 mV, and 0.6837 mV at ss, 1.08 V, 105 C lies 0.116 mV (14.5%) below.
The threshold follows about T^1.5 (the unit is PTAT and the squarer's conversion falls about as
1/T²), so the window's two ends are met at −40 C and 105 C by 24% and 6%; a threshold step that
is flat in temperature is not built (doc/crossings.rst, doc/design_review.rst).

DATA's edges are not symmetric: the rise comes 37 to 83 us after a carrier starts and the fall 37
to 107 us after it ends, depending on the corner, so a single on half-bit of 125 us comes out from
80 us (ff, 1.08 V, 105 C) to 182 us (slow) wide. The decode bench samples on the transmitter's
clock and passes; a host's edge-timing decoder with 25% tolerance reads 8 of 8 bits wrong at slow
and at the crossings (pending: data_edge_timing). The datasheet gives the delays and widths against
corner and amplitude.

The trim codes of the 18 finished mismatch samples at tt lie between 24 and 39, so the search keeps
at least 24 codes of the 0 to 63 range in reserve at either end. The threshold step's half-step
centres the search's residue at ±1 unit about the nulled level. On a supply ramp with EN high the
ready time is counted from the moment VDD comes within 1% of 1.08 V, the bottom of the supply
range, when the receiver counts as enabled. The EN-pulse case drops EN for one clock cycle in
mid-search and counts from its last rise. Outside CI, `make mismatch-corners` (20 samples at slow
and at fast, schematic with the extracted multiplier, on 307eb51 and, for the model's runs at fast, on
1db422d, whose circuits are those of this commit) gave codes 22 to 40 (sigma 5.4 codes) and thresholds of 0.308 to 0.417 mV (sigma 8.4%) at
slow, codes 25 to 38 (sigma 3.7) and 0.552 to 0.693 mV (sigma 5.2%) at fast; the model's 1,000-draw
offset record gives a trim range of ±19.0 mV, 8.0 sigma at tt, ±13.7 mV, 7.5 sigma at slow (−40 C)
and ±25.5 mV, 10.6 sigma at fast (105 C) (model, from block runs on 7, 9 and 10 mismatch samples).

The active current spreads from 3.51 uA at slow to 13.98 uA at fast because every current is a
copy of I_B = n·U_T·ln 8/R_B: U_T grows with temperature and rhigh's sheet resistance falls, so
I_B is 130 nA at slow and 516 nA at fast against 249 nA at tt (bias_startup bench; at tt read at 0.4 ms, before
that run stopped). The 8 uA limit
applies at tt.

The power-down row limits the analog supply alone: 192.1 nA at the fast corner. The logic is
reported apart. The routed calibration logic (166 cells) leaks 123 nW, about 0.1 uA, by the 125 C
slow Liberty (64 nW fast, 28.2 nW typical). No Liberty lies at 105 C, and the routed netlist
simulated as transistors at ff, 1.32 V, 105 C in power-down draws 2.92 uW (2.2 uA) (flow bench). At the fast
corner the receiver therefore draws about 2.4 uA in power-down, most of it in the logic. A supply
switch for the logic brought its share to 10.5 nW, but with it the whole chain's decks stopped in
ngspice, so it is not kept; the item stands in the pending list.

### Run time

The clean-clone `.ci/run` of c01476a took 21 minutes of wall time on 8 cores and 152 CPU-minutes
of user time in all (with the tests and the flow). Each simulation runs on one thread; the table
gives, for each bench, the number of runs and the sum of their run times, taken from the start and
end of each run's files in that run.

| bench | runs | minutes |
|---|---|---|
| threshold (3 corners, 20 mismatch samples, 2 crossings) | 25 | 44.1 |
| decode (3 corners, 3 crossings, 10 mV at tt, 5 mismatch samples at slow) | 12 | 35.2 |
| ramp_threshold (5 samples at tt, slow, fast) | 7 | 25.1 |
| model (block runs and the threshold deck at each corner) | 3 | 8.4 |
| ready | 3 | 7.6 |
| quiet (3 corners, 2 crossings) | 5 | 6.8 |
| brownout | 3 | 6.4 |
| uncalibrated | 3 | 5.5 |
| squarer | 3 | 3.7 |
| supply (3 corners) | 3 | 2.3 |
| planted faults (four patches) | 7 | 2.3 |
| flow (OpenROAD, 2 threads, and its power-down decks) | 1 | 1.5 |
| gain | 3 | 1.1 |
| ber | 1 | 0.9 |
| bias_startup | 3 | 0.8 |
| multiplier (drawn cell) | 3 | 0.7 |
| comparator | 3 | 0.6 |
| logic | 1 | 0.4 |
| powerdown | 1 | 0.1 |
| total of the benches | | 153.5 |

The rows added for the crossings, the mismatch decode at slow and the active current at every
corner took the sum from 116 to 153 minutes, above the 120 CPU-minutes that a 2-core machine could
run within CI's time; the wall time stays within 30 minutes on 8 cores, and the item stands in the
pending list (ci_cpu_minutes). What we changed for it before and what we measured:

- The bench clock is a sine that enters the logic's bridge directly. As a pulse through a kit
  buffer every clock edge cost about 50 time points of a few nanoseconds. On the schematic of that
  day the threshold deck at tt went from 24,435 to 17,291 accepted time points and from 151 to
  113 s, reading 0.4944 against 0.4945 mV, and the quiet deck from 18,224 to 7,916 points. With
  steps now growing to their maximum between the comparator's snaps, decks at a 0.5 us maximum step
  stopped at a snap (doc/failures.rst), so every whole-chain deck keeps 0.2 us, which gives part of
  the saving back. An earlier clean-clone run, with 0.5 us in the decks without carrier, took 104
  CPU-minutes and stopped once in 67 runs.
- One 240 um device in place of the trim DAC's stack of 24 bias units would save 23 devices a run,
  but made the trim step 2.2 times larger, so the stack stays. The bias core's eight K devices as
  one device with m = 8, and a 10 pA current tolerance, each stopped the ``bias_startup`` deck at
  slow; `xtrtol=7` with that tolerance stopped 2 of the first 14 threshold runs.
- The threshold deck keeps only the calibrated part, and the uncalibrated threshold has a bench of
  its own with the search bypassed from the start. The measuring ramp is 1.4 mV/ms across the
  window instead of 1 mV/ms, and the holds are 350 us (seven tank time constants). Side by side on
  the landed schematic, the old deck (5850 us, both parts) against the new decks read 0.429 and
  0.430 mV at tt, 0.379 and 0.380 mV at slow, 0.608 and 0.601 mV at fast, and uncalibrated 0.530
  and 0.535, 0.463 and 0.464, 0.758 and 0.755 mV. The new decks' runs other than the calibrated
  one at slow were made with `xtrtol=7` and a 1 us maximum step (both below), which the threshold
  deck at slow moved by 0.1%.
- A larger maximum time step does not pay: the decode deck at tt took 37,620 accepted time points
  at 0.2 us, 34,416 at 0.5 us and 33,428 at 1 us, with the same figures, because the truncation
  error sets the step on the carrier. At 1 us the threshold deck stopped with a time step too
  small in 6 of 23 runs of a clean-clone run, so it keeps 0.2 us.
- ngspice lowers the truncation tolerance to 1 once XSPICE devices are present. Restoring it
  (`xtrtol=7`) cut the time points of the threshold deck by 45% and its CPU time by 30%, with the
  threshold moving by 0.1% at slow and 1.1% at fast, but the run stopped with a time step too small
  at the slow corner with some values of it, so it is not used.
- KLU did not help (298 s against 287 s for decode at tt), and reltol = 1e-3 stopped the run.
- The comparator's Schmitt trigger removed the bursts of DATA edges, which had made the fast
  threshold run need 270,000 time points; it now needs about 69,000.
- On the present schematic, `xtrtol=7` took 75 s against 114 s for the threshold deck at slow,
  but in the 20 mismatch samples at tt one run stopped at the Schmitt trigger's snap, and so did
  one with `xtrtol=5` and one with trapezoidal integration (doc/failures.rst), so the decks keep
  ngspice's own tolerance.

The drawn multiplier costs about 20% of every whole-chain run: its forty single fingers and 42
resistor segments are simulated one by one.

## Design

The receiver runs entirely from one bias cell. A PMOS constant-gm core in weak inversion with
K = 8 and an rhigh R_B of about 280 kohm sets I_B = n·U_T·ln K / R_B, about 250 nA at typical.
The degenerated PMOS has its n-well on its own source, so n enters the law and every current times
an rhigh resistance follows n·U_T. The core's current is copied into two diode-connected mirror
units, NMOS and PMOS, each 2u/10u, whose gates (NBIAS, PBIAS) every other block copies. The same
cell makes VCM_FOLLOWER, a replica of the stage-1 pair's V_GS plus a PTAT step across an
rhigh segment, which biases the followers, and VCM, a second pair replica whose source sits on
VCM_FOLLOWER, plus 0.4 of that step. The pairs' gates sit on VCM, so their tails keep a pair V_GS
plus 1.4 steps and the pairs the rest, which held the gain at 1.08 V and 105 C (doc/failures.rst).

A start-up circuit kicks the core's gate line while a detector sees no core current, and a latch
ends the kick once the core runs. BIAS_OK rises when a settling delay (I_B/16 into 0.5 pF, about
18 us at tt, its reset stacked so that leakage at 105 C cannot hold it) has run out and a headroom
replica sees enough supply for the comparator and the multiplier: a PMOS source of I_B/5 into an
rhigh R_H (0.38 V) and an NMOS V_GS, whose current must reach 0.83 of I_B/5, which it does once
VDD covers the source's saturation, the 0.38 V and the V_GS. The latch and the delay are set only, so they do not
restart by themselves after a supply dip; in the whole chain a dip to 0.6 V still pulls BIAS_OK
low, the logic resets and a fresh search runs once the supply is back (`brownout` bench). On a
slow supply ramp BIAS_OK rises at 0.79 V at tt and 0.94 V at slow. The search still decides as it
would after a supply step, because the trim DAC's units take their gate line straight from their
diode; behind a pass switch that line lagged the climbing supply and left a wrong code at slow
(doc/failures.rst).

The coil reaches INP and INN through the input coupler, which also holds each pin at VCM through
11 Mohm so that a floating coil has a DC level. Two AC-coupled NMOS pairs in weak inversion with
rhigh loads gain about 6.3 each, by the ratio (I_D/I_B)·(R_L/R_B)·ln K, and two PMOS source
followers buffer stage 2 from the multiplier's resistive adders. Each coupler has a transmission
gate that shorts its outputs while CAL is high. The coupling capacitors have their bottom plates on
the driven side.

The multiplier is the gate-driven four-quadrant cell with resistive voltage adders of the
reference thesis (Design of four-quadrant analog multipliers, Chapter 5) run in weak inversion,
with X = Y, so it squares: the mean output current for a sine of peak V at the gates is
I_T·V²/(32(n·U_T)²). Two rhigh loads turn it into a voltage, a passive two-pole rhigh and cap_cmim
low-pass keeps the envelope, and an NMOS-input comparator with switchable hysteresis gives DATA
through a Schmitt trigger, so that each crossing gives exactly one edge. The hysteresis current is
steered into one side of the comparator's load by two switches, which are both held off while the
hysteresis is off, so that nothing is switched into the first stage during the search. The trim DAC injects PMOS
unit currents of about I_T/1400 into either multiplier output, in groups of 32, 16, 8, 4, 2 and 1.
After the search a threshold step of 8 units is switched in with THR_EN: 7 units, and a half-step
of 1 unit that centres the search's residue (0 to 1 code step, 2 units, above the nulled level) at
±1 unit about it.

At power-up, with CAL high, the logic holds mid-scale for 2 clock cycles and then searches the
trim code from the top bit: the trial code at edge 0, CMP sampled by the first synchroniser flop
at edge 2, decision at edge 3, and for the trials that move the code by 16 and 8 codes sampled at
edge 3 and decided at edge 4, since at −40 C the low-pass (15.6 us) leaves 3% of a move after two
cycles. It then sets THR_EN, releases CAL, waits 3 cycles and raises
READY and HYST_EN. Reset is not (EN and BIAS_OK), released through a two-flop synchroniser, so a
supply ramp with EN tied high starts a search too. In reset every output is low, and CAL and
mid-scale follow on the first clock edge after the release. The logic runs in Icarus through
d_cosim inside the top cell, with kit buffers (sg13g2_buf_1, sg13g2_buf_2) between the bridges and
the analog blocks and the bridges at VDD. The clock reaches no analog block, so it enters its
bridge directly.

### Headroom at 1.08 V and 105 C

The PTAT drops are largest at 105 C and the supply is smallest at 1.08 V, so we make the headroom
budget there. The levels below come from a probe of the whole chain with no carrier (schematic,
ff / tt / ss at 1.08 V and 105 C, volts). With the followers on VCM, whose PTAT step grows to
0.5 V at 105 C, the multiplier gates sat at 0.79 to 0.90 V and the core kept only 17 to 48 mV of
V_DS; the followers therefore sit on VCM_FOLLOWER.

| branch | element | ff | tt | ss |
|---|---|---|---|---|
| multiplier | load drop I_T·R_M/2 | 0.305 | 0.312 | 0.313 |
| | core V_DS (at least 4 U_T = 0.13) | 0.345 | 0.309 | 0.278 |
| | enable switch | 0.020 | 0.019 | 0.020 |
| | tail units V_DS (unit V_GS 0.25 to 0.27) | 0.410 | 0.440 | 0.469 |
| | gate level | 0.454 | 0.511 | 0.573 |
| followers | PMOS source V_SD | 0.600 | 0.548 | 0.489 |
| | follower V_SG | 0.255 | 0.290 | 0.325 |
| stage 1 | load drop, pair V_DS, tail V_DS | 0.340, 0.267, 0.465 | 0.345, 0.265, 0.461 | 0.343, 0.278, 0.449 |
| stage 2 | load drop, tail V_DS | 0.340, 0.491 | 0.345, 0.487 | 0.343, 0.474 |
| comparator | mirror V_SG, pair V_DS, tail V_DS | 0.214, 0.149, 0.717 | 0.250, 0.144, 0.686 | 0.288, 0.136, 0.656 |

The core keeps 0.15 to 0.21 V beyond 4 U_T, and the tightest branch is now the comparator's input
pair at about 4.3 U_T. At −40 C the core and the tail each keep 0.40 to 0.49 V. These levels were
probed before the headroom replica moved to VCM_FOLLOWER, which changes no level of the chain. The
stage rows date from before VCM became a second pair replica (Design failures, threshold above
the window at 1.08 V and 105 C): with it the same probe deck gave the tails 0.27 V at ff and
0.31 V at ss and the pairs 0.41 to 0.48 V at 1.08 V and 105 C, with the load drop at ff 0.33 V
(schematic with the extracted multiplier), and the gain to the gates 25.1 at ff, 1.08 V, 105 C and
25.5 at ss, 1.08 V, 105 C (``gain`` bench, 307eb51).

### Where the kit disagreed with the plan

- The kit's sg13_lv_nmos has almost no threshold at ff and 105 C, so a weak-inversion NMOS diode
  is not saturated there. The constant-gm core is therefore PMOS (the plan had an NMOS in an
  isolated p-well), and the mirror units are long narrow devices in moderate inversion.
- The trim DAC's unit of under 1 nA cannot be made with a thin-oxide NMOS sink at the fast
  corner, so the units are PMOS sources. The specification allows sg13_lv devices only.
- The input coupler uses 6 pF and 10 Mohm (corner about 2.7 kHz) against 4 pF and 5 Mohm in the
  couplers, for noise and coupling loss.

Every internal net of a schematic leaf cell carries an estimated wire load, drawn as a capacitor
labelled so in its schematic, and the top cell carries 5 to 40 fF on the nets between blocks. The
drawn multiplier carries its extracted capacitance instead. Junction areas and perimeters are
computed by the kit's sg13_lv models from w and ng. The schematics of the bias cell, the
comparator and the multiplier are typed out by the scripts in `tools/schematic/`
(`make schematics`); the multiplier's script reads its sizes from the layout script. The other leaf
schematics are kept as xschem files.

## Layout

The multiplier core is drawn by `layout/multiplier.tcl` from the kit's Magic device generators,
and `make layout` writes `build/layout/multiplier.gds`. A KLayout step adds the nSD and EXTBlock
layers that Magic leaves off rhigh. The four core NMOS are forty single fingers of 10 um by 4 um in
one row, ordered (M1 M2 M3 M4 M4 M3 M2 M1) five times so that all four share one centroid, with a
dummy at each end. The tail units and the enable switch sit beside the core. The eight adder
halves (four straight segments of 77.13 um each) and the two loads (two of 71.0 um) lie as
horizontal rhigh bars in three columns above the row. Each adder pair and the two loads are
point-symmetric about the array's centre, and every column has a dummy bar at each end. A
substrate tie ring on VSS surrounds the cell.

![multiplier layout](doc/multiplier_layout.png)

The cell measures 279.7 um by 53.6 um, 15,012 um², with 1,066 fF of extracted wiring. In the
clean-clone run it had no DRC error in the kit's deck and matched its schematic in LVS (45 devices,
10 ports), and the planted layout fault (an adder's end moved to the wrong gate) failed LVS as it
must. The project's own rule script measured on the same GDS:

| rule | figure | value (um) | limit (um) | margin (um) |
|---|---|---|---|---|
| LU.b | largest distance from an N+ area outside an n-well to a substrate tie | 16.68 | at most 20 | 3.32 |
| Metal1 | smallest space beside a line wider than 0.3 um, run above 1 um | 1.15 | at least 0.22 | 0.93 |
| Metal2 | smallest space beside a line wider than 0.39 um, run above 1 um | 0.50 | at least 0.24 | 0.26 |
| Metal3 to Metal5, TopMetal2 | wide lines | none drawn | | |

With the extracted core the gain from the pins to the multiplier gates at tt is 28.3 against 28.8
on the schematic.

## Model

The Python model (`model/lfwake.py`, described in doc/model.rst) follows the carrier from the pins
to DATA with one equation a block: the preamplifier's gain, the squarer's I_T·tanh²(v/(4nU_T)),
the trim code and the logic's search, the threshold step, the comparator's trips, the filter's
two poles, the coil's ring-down with τ = 2Q/ω, the decode bench's sampling rule and a noise
estimate from `.noise`. It takes every parameter from block runs of the schematic at the same
corner (`benches/model_*.sp`), which the `model` bench makes before it runs the threshold deck
itself and compares the two thresholds. The `ber` bench runs the same blocks at tt, 1.2 V and
105 C and decodes 30,000 seeded bits at 0.6 mV peak with the noise. ngspice's devices are silent
in transient, so this noise is an estimate from `.noise`, played into the record as seeded
samples.

## Calibration logic

The logic (`rtl/lfwake_cal.sv`) has its own self-checking bench in Icarus
(`benches/logic/lfwake_cal_tb.sv`) around a behavioural analog side: the trim code corrects an
offset by 2 units a code step, the residue passes two first-order poles of 6.4 us, and CMP is its
sign. The bench sweeps 1361 offsets from −68 to +68 units, beyond both ends of the trim range, and
compares each code with an ideal search computed in the bench. It checks CAL, THR_EN, READY and
HYST_EN edge by edge, drops EN and BIAS_OK in mid-search, and runs CAL_BYPASS. The reset test
(`benches/logic/lfwake_cal_reset_tb.sv`) starts the logic from unknown and from random register
states and counts every output bit that is unknown in reset and after the release.

| edge of CLK after EN and BIAS_OK are both high | event |
|---|---|
| 1, 2 | reset released through the synchroniser |
| 3 | CAL high, trim at mid-scale (32) |
| 4 | trial of bit 5, which is mid-scale itself |
| 7, 11, 15, 18, 21 | decision of bits 5 to 1, each with the trial of the next; CMP is sampled one edge before |
| 24 | decision of bit 0, THR_EN high, CAL low |
| 27 | READY and HYST_EN high |

The trials of bits 4 and 3, which move the code by 16 and 8 codes, take four cycles, the others
three, so READY comes on the 27th edge, 26 to 27 clock periods (793 to 824 us) after BIAS_OK.

`flow/run.sh` runs the kit's stock OpenROAD flow (`$FLOW_HOME`, platform ihp-sg13g2) on the logic
with the 32.768 kHz clock, CORNERS = slow fast and a 5% derate. EN, BIAS_OK and CMP are
asynchronous to CLK, so they get no hold check and their delay is bounded to a tenth of a period,
and CAL_BYPASS is a static strap. It then times the routed block with each Liberty alone and
takes its leakage with the logic in power-down (EN low), with the net states from a simulation of
the routed netlist. The same netlist is also simulated as transistors in power-down, because no
Liberty lies at 105 C.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | analog supply, 1.08 to 1.32 V |
| VDDD | supply | logic and its buffers; the same supply as VDD at the chip level, split only so that the benches can meter the analog current |
| INP, INN | in | coil, differential, AC coupled inside |
| EN | in | enable, high = on; low = power-down and logic reset |
| CLK | in | 32.768 kHz |
| CAL_BYPASS | in | test only: trim held at mid-scale, no search; tied low in use |
| DATA | out | comparator output, CMOS, valid while READY |
| READY | out | calibrated and threshold applied |

While EN is low every logic output is low (its reset value), so the gates on VDD that the VDDD
buffers drive draw nothing whichever rail is a little higher. The powerdown bench runs VDDD equal
to VDD, 0.1 V above and 0.1 V below, and takes the worst.

## Set-up and use

On a fresh machine of this project's kind (IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with
d_cosim, xschem, Magic, KLayout's Python module in `$PYTHON_EXE`, Icarus Verilog and `signoff` on
the path), two commands do everything:

```
make decode            # main job: calibrate, then decode the burst at typical, printing the pattern sent and the bits received
bash .ci/run           # installs what the project uses and runs the tests (make test)
```

`make test` builds the netlists from the schematics, the layout and the logic for d_cosim,
measures the layout's own rules (`tools/layout_rules.py`), runs `signoff run` on each
configuration in `signoff/`, runs the project's own tests of its measurement code
(`python3 -m pytest tests`), and prints `signoff/pending`.

`signoff` is a tool the project needs: it is the project's sign-off, and only a run whose last
line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means every failing item stands
in `signoff/pending` with its reason.

Longer records are make targets outside CI: `make crossings` runs each block's shortest bench and
the decode deck at the crossings of the specification's ranges (doc/crossings.rst), and
`make overload` decodes the burst at 2 to 100 mV peak at the three corners, `make model-records`
runs the model's long records (doc/model.rst), `make logic-bench` and `make flow` run the logic's
bench and its flow by themselves, and `make datasheet RUN=build/signoff/lfwake LABEL="..."`
rewrites the datasheet's tables and plots from a finished run (the plots need matplotlib).
The datasheet is doc/datasheet.rst.

## Files

| path | content |
|---|---|
| `xschem/` | leaf cells: bias, input_coupler, coupler, gain_stage1, gain_stage2, follower, multiplier, trim_dac, lowpass, comparator |
| `layout/` | the multiplier's Magic script and the KLayout step that completes its GDS |
| `spice/preamp.spice`, `spice/lfwake.spice` | hand-written upper levels; lfwake holds the logic's bridges and the kit buffers around them |
| `rtl/` | calibration logic and its d_cosim wrapper |
| `model/` | the Python model of the receiver, its two command benches (`model`, `ber`) and its long records |
| `flow/` | the stock OpenROAD flow on the calibration logic: configuration, constraints, the script and its timing and leakage steps |
| `benches/` | ngspice decks, one for each row, the block benches, the model's block decks (`model_*`) and the logic's Icarus benches (`benches/logic/`) |
| `tools/` | measurement code run after the decks (decode, threshold fit, edge count), the layout rule script, the logic bench's and the flow's report scripts, the datasheet script, schematic and picture scripts |
| `tests/` | tests of the measurement code; `tests/cases/` draws the rule script's test layouts; `tests/faults/` holds the planted faults |
| `signoff/` | the configurations, the copies of the locked limits and the pending list |
| `doc/` | the datasheet with its generated tables and plots, the model's records, design review, design failures, crossings, layout pictures |

## Open items

`signoff/pending` holds every row that is not met and every part not built yet, each with its
reason; `make test` prints it. In short: the burst at 10 mV and the input range at slow (three
attempts at a slice that follows the signal are recorded in doc/failures.rst; the third decoded
10 mV at every corner on its own branch but stopped ngspice in 6 of 67 runs once merged); the 1 mV
burst in mismatch at slow, where 3 of 5 samples give 2 to 5 bit errors because DATA falls late
after each carrier; DATA's unequal rise and fall delays, which a host's edge-timing decoder
cannot read at slow and at the hot, low-supply crossings; the calibrated threshold's spread at
slow; runs that stop in ngspice with a NaN in the solution, which this version's clean-clone run
met in 4 of about 80 runs, so that the threshold in mismatch at tt (2 of 20 samples) and the bias
start-up at tt give no value and the planted start-up fault cannot be judged; the crossing at ff
with wcs passives (which cannot be a row); the CI run time on two cores; and the logic's leakage
at ff and 105 C on transistors (a supply switch was built and not kept, for the ngspice stops).
The stretch goal of a bit error rate below 1e-3 at 0.6 mV and 105 C is not met either: the
model's threshold there is 0.646 mV (ber bench). A stretch row gates nothing, so it is printed
and not listed.

Four planted faults are built, each a patch that the sign-off applies to a copy:

| patch | slip | must fail |
|---|---|---|
| `tests/faults/bias_startup_dead_kick.patch` | the bias start-up kick wired to a node that cannot start the loop | bias_startup |
| `tests/faults/gain_stage2_short_load.patch` | stage 2's loads drawn at stage 1's length | model_threshold_hot (the model's threshold at 105 C) |
| `tests/faults/multiplier_adder_wrong_gate.patch` | an adder's end on the wrong gate in the layout script | LVS |
| `tests/faults/logic_early_decision.patch` | the search decides on the synchroniser's first stage, one cycle early | logic_bench |

The input range, the largest amplitude of 1, 2, 3, 10, 30 and 100 mV peak that decodes without
error, is 2 mV at tt, 1 mV at slow and 3 mV at fast (`make overload` on this version, schematic
with the extracted multiplier, doc/crossings.rst). Each off half-bit after the carrier ends late by
τ·ln(A/A_th), with the tank's τ = 51 us, so a strong carrier swallows the off half-bits.

`doc/design_review.rst` lists the findings of the plan's reviews with the run that covers each,
`doc/crossings.rst` the runs at the crossings of the ranges, and `doc/failures.rst` the design
failures met on the way, with cause and fix.
