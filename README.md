# hibernate-wake-detector: 125 kHz LF wake-up receiver on IHP SG13G2

This is hard IP for a sensor-node chip that sleeps most of the time: a 125 kHz on-off-keyed
wake-up receiver in IHP SG13G2 (sg13_lv devices, rhigh resistors, cap_cmim capacitors) for a
1.08 to 1.32 V supply and −40 to 105 C. The coil's carrier reaches the pins differentially, a
constant-gm bias sets every current, a two-stage AC-coupled preamplifier with rhigh loads gains
about 30 dB by resistor ratio, a gate-driven four-quadrant multiplier in weak inversion squares
the signal, a passive low-pass keeps the Manchester envelope and a continuous-time comparator with
hysteresis gives DATA. At every power-up a SystemVerilog successive-approximation search, run in
ngspice through d_cosim, trims the combined multiplier and comparator offset with a 5-bit current
DAC and then applies a fixed threshold step. Within 1 ms of enable the receiver is biased,
calibrated and ready on an 8 uA budget.

```
 coil L-C-R, Q = 20 (off-core)
 INP/INN ─► input   ─► stage 1 ─► coupler ─► stage 2 ─► coupler ─► followers ─► multiplier ─► low-pass ─► comparator ─► DATA
            coupler    x6.4       (short)    x6.2       (short)    PMOS, well   x = y, squarer  2 poles    hysteresis
            (short)                                                 to source    rhigh adders    25 kHz     (HYST_EN)
                                                                                      ▲
                                                       trim DAC 5 bit ────────────────┤ threshold step, k_th units
 bias: constant gm, rhigh, start-up ─► NBIAS, PBIAS, VCM, ENB, BIAS_OK
 calibration logic (SystemVerilog, d_cosim): CLK 32.768 kHz, EN, BIAS_OK, CMP ─► TRIM[4:0], CAL, THR_EN, HYST_EN, READY
```

## Results

Every figure below is from the schematic (no layout is drawn yet), simulated in ngspice with the
kit's models by `signoff run signoff/lfwake.toml` in the full `.ci/run` on a clean clone of
2026-12-23, at the corners tt (tt, 1.2 V, 27 C), slow (ss, 1.08 V, −40 C, resistors and
capacitors wcs) and fast (ff, 1.32 V, 105 C, bcs). The whole chain runs as transistors, with the
calibration logic in Icarus through d_cosim.

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| decode_typical, decode: bit errors, 1 mV peak | 0 | 0 | 0 | 0 | decode |
| valid window around 0.9 of a half-bit (us) | printed | 85.6 | 73.1 | 117.5 | decode |
| threshold (mV peak) | 0.3 to 0.8 | 0.429 | 0.379 | 0.608 | threshold |
| threshold, 20 mismatch samples at tt (mV) | 0.3 to 0.8 | 0.371 to 0.486, codes 9 to 20 | | | threshold |
| uncalibrated threshold (mV) | printed | 0.530 | 0.463 | 0.758 | threshold |
| trim code found | | 14 | 14 | 14 | decode |
| quiet: DATA edges in 2 ms | 0 | 0 | 0 | 0 | quiet |
| ready: worst of 10 us ramp, 500 us ramp, EN step (us) | 1000 | 753.5 | 758.1 | 753.5 | ready |
| bias start-up (us) | 100 | 14.2 | 20.4 | 10.4 | bias_startup |
| active current, analog (uA) | 8 at tt | 6.87 | | | supply |
| power-down current, analog (nA) | 200 at fast | | | 162 | powerdown |
| threshold after a 5 ms supply ramp, 2 mismatch samples (mV) | 0.3 to 0.8 | 0.607; the other sample finds code 3 and holds DATA high, no value (unmet) | | | ramp_threshold |
| gain, pins to multiplier gates, 125 kHz | printed | 28.8 | 27.8 | 26.6 | gain |
| I_B·R_B/(U_T·ln 8) | printed | 1.24 | 1.17 | 1.31 | bias_startup |
| comparator hysteresis (mV) | printed | 1.11 | 0.81 | 1.38 | comparator |
| model agreement, bit error rate, logic bench and flow | | not built | | | |

On a supply ramp with EN high the ready time is counted from the moment VDD comes within 1% of
1.08 V, the bottom of the supply range, when the receiver counts as enabled. Counted from the
start of a 500 us ramp it is 1014 us at tt and 1136 us at slow.

The logic's leakage from the library is not reported yet: it comes with the logic's flow script.
The power-down figure is the analog supply alone; the logic's buffers on VDDD drew 205 nA at fast
in the same transient.

The whole `signoff run` took 35 minutes of wall time on 8 cores, most of it in the 20 mismatch
samples of the threshold deck and its run at the fast corner.

The active current splits by block roughly as the block benches give it at tt (schematic): bias
1.11 uA, preamplifier 4.04 uA, multiplier about 1.1 uA, trim DAC 0.04 uA, comparator 0.43 uA.

## Design

The receiver runs entirely from one bias cell. A PMOS constant-gm core in weak inversion with
K = 8 and an rhigh R_B of about 280 kohm sets I_B = n·U_T·ln K / R_B, about 250 nA at typical.
The degenerated PMOS has its n-well on its own source, so n enters the law and every current times
an rhigh resistance follows n·U_T. The core's current is copied into two diode-connected mirror
units, NMOS and PMOS, each 2u/10u, whose gates (NBIAS, PBIAS) every other block copies. The same
cell makes VCM (a replica of the pair's V_GS plus a PTAT step), ENB, and BIAS_OK, which rises only
once the core runs and a headroom replica sees enough supply for the comparator and the
multiplier.

The coil reaches INP and INN through the input coupler, which also holds each pin at VCM through
11 Mohm so that a floating coil has a DC level. Two AC-coupled NMOS pairs in weak inversion with
rhigh loads gain about 6.3 each, by the ratio (I_D/I_B)·(R_L/R_B)·ln K, and two PMOS source
followers buffer stage 2 from the multiplier's resistive adders. Each coupler has a transmission
gate that shorts its outputs while CAL is high.

The multiplier is the gate-driven four-quadrant cell with resistive voltage adders of the
reference thesis (Design of four-quadrant analog multipliers, Chapter 5) run in weak inversion,
with X = Y, so it squares: the mean output current for a sine of peak V at the gates is
I_T·V²/(32(n·U_T)²). Two rhigh loads turn it into a voltage, a passive two-pole rhigh and cap_cmim
low-pass keeps the envelope, and an NMOS-input comparator with switchable hysteresis gives DATA.
The trim DAC injects PMOS unit currents of about I_T/1400 into either multiplier output, in groups
of 16, 8, 4, 2 and 1, with a fixed half-step and a threshold step of 7 units.

At power-up, with CAL high, the logic waits 4 clock cycles and then searches the trim code from
the top bit, three cycles a bit: the trial code at edge 0, CMP sampled by the first synchroniser
flop at edge 2, decision at edge 3. It then sets THR_EN, releases CAL, waits 3 cycles and raises
READY and HYST_EN. Reset is not (EN and BIAS_OK), released through a two-flop synchroniser, so a
supply ramp with EN tied high starts a search too. The logic runs in Icarus through d_cosim inside
the top cell, with kit buffers (sg13g2_buf_1, sg13g2_buf_2) between the bridges and the analog
blocks and the bridges at VDD.

Where the kit disagreed with the plan the design changed:

- The kit's sg13_lv_nmos has almost no threshold at ff and 105 C, so a weak-inversion NMOS diode
  is not saturated there. The constant-gm core is therefore PMOS (the plan had an NMOS in an
  isolated p-well), and the mirror units are long narrow devices in moderate inversion.
- The trim DAC's unit of under 1 nA cannot be made with a thin-oxide NMOS sink at the fast
  corner, so the units are PMOS sources. The specification allows sg13_lv devices only.
- The input coupler uses 6 pF and 10 Mohm (corner about 2.7 kHz) against 4 pF and 5 Mohm in the
  couplers, for noise and coupling loss.

Every internal net of a leaf cell carries an estimated wire load, drawn as a capacitor labelled so
in its schematic, and the top cell carries 5 to 40 fF on the nets between blocks. Junction areas
and perimeters are computed by the kit's sg13_lv models from w and ng. The schematics of the bias
cell and the comparator are typed out by the scripts in `tools/schematic/` (`make schematics`);
the other leaf schematics are kept as xschem files.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | analog supply, 1.08 to 1.32 V |
| VDDD | supply | logic and its buffers, same range |
| INP, INN | in | coil, differential, AC coupled inside |
| EN | in | enable, high = on; low = power-down and logic reset |
| CLK | in | 32.768 kHz |
| CAL_BYPASS | in | test only: trim held at mid-scale, no search; tied low in use |
| DATA | out | comparator output, CMOS, valid while READY |
| READY | out | calibrated and threshold applied |

The analog supply is split from VDDD so that the benches can measure the analog current of the
specification alone.

## Set-up and use

On a fresh machine of this project's kind (IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with
d_cosim, xschem, Icarus Verilog and `signoff` on the path), two commands do everything:

```
make decode            # main job: calibrate, then decode the burst at typical, printing the pattern sent and the bits received
bash .ci/run           # installs what the project uses and runs the tests (make test)
```

`make test` builds the netlists from the schematics and the logic for d_cosim, runs
`signoff run` on each configuration in `signoff/`, runs the project's own tests of its
measurement code (`python3 -m pytest tests`), and prints `signoff/pending`.

`signoff` is a tool the project needs: it is the project's sign-off, and only a run whose last
line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means every failing item stands
in `signoff/pending` with its reason.

## Files

| path | content |
|---|---|
| `xschem/` | leaf cells: bias, input_coupler, coupler, gain_stage1, gain_stage2, follower, multiplier, trim_dac, lowpass, comparator |
| `spice/preamp.spice`, `spice/lfwake.spice` | hand-written upper levels; lfwake holds the logic's bridges and the kit buffers around them |
| `rtl/` | calibration logic and its d_cosim wrapper |
| `benches/` | ngspice decks, one for each row, and the block benches |
| `tools/` | measurement code run after the decks: decode, threshold fit, edge count |
| `tests/` | tests of the measurement code; `tests/faults/` holds the planted faults |
| `signoff/` | the configuration, the copy of the locked limits and the pending list |
| `doc/` | design review table, design failures |

## Open items

`signoff/pending` holds every row that is not met and every part not built yet, each with its
reason; `make test` prints it. In short: the Python model of gain, offset, trim and noise (and so
the model agreement and bit-error-rate rows), the logic's self-checking bench, reset test and
OpenROAD flow, the drawn multiplier with its own configuration of kind analog, the three planted
faults that come with those parts, and the threshold after a 5 ms supply ramp, which one of two
mismatch samples misses. One planted circuit fault is built: `tests/faults/bias_startup_dead_kick.patch`
wires the bias start-up kick to a node that cannot start the loop, and must fail the
bias_startup row.

`doc/design_review.rst` lists the findings of the plan's reviews with the run that covers each,
and `doc/failures.rst` the design failures met on the way, with cause and fix.
