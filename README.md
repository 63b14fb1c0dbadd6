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

RESULTS_TABLE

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

DATASHEET
