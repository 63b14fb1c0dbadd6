Model of the receiver
=====================

The Python model (``model/lfwake.py``) follows the carrier from the pins to DATA with one
equation a block, and takes every parameter from block simulations of the schematic at the same
corner, never from a typed-in figure. It is checked against the transistors on the calibrated
threshold, and it carries the records that are too long for the whole-chain decks: the bit error
rate with noise, the threshold over many offset draws, the frozen trim code against temperature
and the input range. Every figure in this document comes from the model unless it says
"transistors".

Equations
---------

The preamplifier gains G from the pins to the multiplier gates at 125 kHz. Each stage gives
(I_D/I_B)·(R_L/R_B)·ln K, times the core's n·U_T over the pair's and r_o/(r_o + R_L) for the
pair's own output resistance, and the couplers and followers lose a little between the stages.
The model uses the AC gain of the block run, and prints the equation's value beside it as a
check. It reads 10 to 13% high: each stage's equation lies 3 to 9% above its AC gain, since it
leaves out the load at the carrier (neutralisation, wiring and the next coupler).

The squarer gives a differential current I_T·tanh²(v/(4nU_T)) for an instantaneous differential
gate voltage v, which averages to I_T·V²/(32(nU_T)²) for a small sine of peak V. The loads and
the low-pass turn it into a level at the comparator input with the effective load R (the filter's
DC transimpedance over two, core output resistance included), and two real poles fitted to the
filter's response at DC and 20 kHz shape it in time. I_T comes from meters on the multiplier's
loads and the trim outputs, and n·U_T from I_D/g_m of a copy of a core device at its terminal
voltages. The same run drives the pins at 0.4 and 0.8 mV and checks the law against the filtered
output: the law reads 2 to 6% high.

The trim code c sets the level f(c) = f(0) − c·s at the comparator input, with s the code step
(two units, one taken from each side) from the levels at codes 0 and 63. The search is the
logic's: from the top bit, a trial bit stays set when the comparator answers high, so the code
found is the largest with f(c) above the comparator's null and the residue lies between 0 and
one step above it. The threshold step then lowers the level by its own measured step (8 units, a half-step
included).
DATA rises when the filtered signal lifts the level to the comparator's rising trip with
hysteresis on. The model's threshold is taken as the threshold deck takes it: the levels at 0.4
and 0.8 mV give V = a·A² + b, and the threshold is √((V_trip − b)/a), computed by the threshold
deck's own fit functions.

The comparator's trips come from slow ramps of differential current into the multiplier
outputs, at the rate that the threshold deck's amplitude ramp gives at the comparator input. The
null (hysteresis off) is the mean of the rising and falling trips, and half their spread is the
comparator's lag at that rate. The threshold uses the rising trip on the ramp, as the threshold
deck measures it, and the long records use the trips less the lag.

The coil's envelope follows its keying as a first-order response with τ = 2Q/ω = 50.9 us (Q = 20),
so an off half-bit after a carrier of amplitude A reads low only after τ·ln(A/A_fall). The long
records decode DATA with the decode bench's own functions: each half-bit is sampled at 0.9 of its
length, and a bit is right only when both half-bits are.

Noise
-----

ngspice's devices are silent in transient, so the model's noise is an estimate from ``.noise``.
The block run takes the density at the multiplier gates, from the coil's loss resistor and the
preamplifier, with the pins driven through the coil, and the density at the comparator input
from the multiplier, the trim DAC and the filter with the gates quiet. The model draws seeded
Gaussian samples (numpy's generator, seed 1), shapes them in the frequency domain to the two
densities and adds them at the gates and at the comparator input, so the squarer mixes the gate
noise with the carrier and with itself. The comparator's own noise is not included.

Before the noise figures were used we checked in ``.noise`` that the kit's rhigh makes thermal
noise: a 100 um bar fed by a current source reads 1.06 (tt), 1.11 (slow) and 1.03 (fast) times
√(4kTR) at 10 kHz (``model`` bench, figure ``rhigh_noise_ratio``).

=================================================  ====  ====  ====
figure (``model`` bench)                           tt    slow  fast
=================================================  ====  ====  ====
gate noise referred to the pins, 125 kHz (nV/√Hz)  35.8  37.0  37.5
comparator-input noise, 100 Hz to 1 MHz (uV rms)   102   85    119
=================================================  ====  ====  ====

Agreement with the transistors
------------------------------

The ``model`` bench runs the block decks (``benches/model_powerup.sp``, ``model_blocks.sp`` and
``model_transient.sp`` on the cells of the configuration, multiplier extracted) and then the
threshold deck itself with the threshold bench's post-processing, and prints both thresholds.
The power-up transient comes first because an operating point from scratch settled with the
bias dead or its start-up kick on at some corners (doc/failures.rst), so its last state seeds
every other analysis. The row model_agreement holds the error to 20%.

============================  =======  =======  =======
``model`` bench               tt       slow     fast
============================  =======  =======  =======
gain, pins to gates           28.8     25.4     27.2
equation's gain               32.2     28.8     30.0
I_T (uA)                      1.07     0.553    2.20
effective load R (kohm)       393      578      243
n·U_T (mV)                    30.7     23.9     39.0
code step s (mV)              0.605    0.424    0.821
threshold step (units)        7.00     6.24     7.00
comparator null (mV)          0.238    0.471    0.232
hysteresis on the ramp (mV)   1.59     1.32     1.77
filter poles (kHz)            15, 46   10, 27   27, 81
trim code                     15       14       15
threshold, model (mV)         0.497    0.399    0.664
threshold, transistors (mV)   0.495    0.408    0.666
error (%)                     0.41     2.11     0.31
block runs, CPU (s)           31       34       33
threshold deck, CPU (s)       165      147      164
============================  =======  =======  =======

The trim codes match the transistors' (15, 14 and 15 in the whole-chain runs). The CPU times are
those of the first of two runs of the bench on this version; the second, with the machine shared
by other jobs, gave the same figures in 41 to 46 s for the block runs and 196 to 218 s for the
threshold deck.

Bit error rate
--------------

The ``ber`` bench runs the block decks at typical process and supply and 105 C, and decodes a
seeded record of 30,000 random Manchester bits at 0.6 mV peak with the noise estimate. There the
model's threshold is 0.688 mV, above the carrier, and 29,999 of the 30,000 bits are wrong: the
stretch goal of the specification is not met. The record against amplitude at the same point
(``make model-records``):

=====================  ==========  ===============
carrier, peak (mV)     bit errors  bit error rate
=====================  ==========  ===============
0.60                   29,999      1.0
0.70                   22,498      0.75
0.75                   13,084      0.44
0.80                   52          1.7e-3
1.00                   0           below 3.3e-5
=====================  ==========  ===============

Each point decodes 30,000 bits of the same seeded pattern (seed 1) with parameters from the
``ber`` bench's block runs at tt, 1.2 V, 105 C.

The on half-bit is sampled before the tank has rung up fully (1 − e^(−125/50.9) = 91% of its
amplitude), so the carrier must be about 10% above the threshold before the bits come right.
Meeting the goal needs a threshold near 0.5 mV at 105 C, while the window's lower end at −40 C
asks for at least 0.3 mV there: with a threshold that scales with n·U_T the two ends are
1.8 times apart at typical (0.379 mV at −40 C, 0.688 mV at 105 C).

The project row model_threshold_hot holds the model's threshold at this point to the
specification's window of 0.3 to 0.8 mV. It is there for the planted fault
``tests/faults/gain_stage2_short_load.patch``, which gives stage 2 the load length of stage 1:
the gain from the pins to the gates falls from 25.8 to 16.2 and the model's threshold rises from
0.688 to 1.080 mV, so the row fails (one ``ber`` run, about 45 s of CPU). The ``model`` row would
not catch it, since the model then takes its gain from the faulty block too.

Records
-------

``make model-records`` runs the ``ber`` bench at the three corners, at typical at −40, 27 and
105 C and in ten mismatch samples at typical, and then the records below from the parameters it
saved. It is not part of CI.

Offset and calibrated threshold
...............................

The offset is the level at the comparator input halfway between codes 15 and 16 against the
comparator's null, in each of ten mismatch samples of the block decks at typical (seeds 1 to 10
of ``signoff sim --samples 10``). Its sample standard deviation sets the normal draws.

=================================  ======================================================
ten mismatch samples at tt, 27 C   offsets −3.85 to +1.75 mV, mean −0.85 mV, sigma 2.14 mV
                                   (3.5 codes), codes 9 to 18
1,000 normal draws, seed 1         codes 2 to 28, none at 0 or 31
reserve                            2 codes below the lowest, 3 above the highest
trim range                         ±9.38 mV at the comparator input, 4.4 sigma
residue                            0.000 to 1.999 units, mean 0.95
threshold                          0.446 to 0.502 mV, mean 0.476, none outside 0.3 to 0.8
=================================  ======================================================

The code histogram of the 1,000 draws (code: draws) is 2: 1, 4: 1, 5: 5, 6: 4, 7: 15, 8: 17,
9: 33, 10: 56, 11: 67, 12: 87, 13: 108, 14: 108, 15: 122, 16: 92, 17: 92, 18: 84, 19: 39, 20: 22,
21: 26, 22: 13, 23: 2, 24: 3, 25: 1, 26: 1, 28: 1. The sigma from the block decks' samples is
wider than that of the whole-chain threshold runs in the last CI run (codes 8 to 18 in 20
samples, about 2.7 codes for a normal spread), since the samples draw different mismatch; the
draws use the model's own 2.14 mV. The calibrated threshold hardly moves with the offset: only the
residue, 0 to 2 units, enters it.

Frozen code against temperature (design review T7)
..................................................

A V_T offset is constant in volts at the comparator input (the comparator's own, and the
multiplier's, which goes as R·I_T/(nU_T)), while the trim unit is PTAT. A code found at one end of
the temperature range and kept at the other therefore moves the level by a number of units that
grows with the offset. The table gives, at typical process and supply, the threshold and the
margins of the level with no carrier to the comparator's falling and rising trips, for offsets
in steps of the sigma above. A positive margin to the falling trip means that DATA falls again
after each carrier, and one to the rising trip that DATA stays low with no carrier.

Code found at −40 C, part at 105 C:

==============  ===========  ====  ========================  ===========================  ===================  ===================
offset (sigma)  offset (mV)  code  threshold, own code (mV)  threshold, frozen code (mV)  margin to fall (mV)  margin to rise (mV)
==============  ===========  ====  ========================  ===========================  ===================  ===================
-3              -6.42        0     0.704                     -0.525                       -3.381               -2.203
-2              -4.28        5     0.644                     -0.160                       -1.605               -0.426
-1              -2.14        10    0.667                     0.474                        0.172                1.350
+0              +0.00        14    0.688                     0.603                        1.165                2.343
+1              +2.14        19    0.627                     0.783                        2.942                4.120
+2              +4.28        24    0.650                     0.929                        4.718                5.896
+3              +6.42        28    0.673                     1.002                        5.712                6.890
==============  ===========  ====  ========================  ===========================  ===================  ===================

Code found at 105 C, part at −40 C:

==============  ===========  ====  ========================  ===========================  ===================  ===================
offset (sigma)  offset (mV)  code  threshold, own code (mV)  threshold, frozen code (mV)  margin to fall (mV)  margin to rise (mV)
==============  ===========  ====  ========================  ===========================  ===================  ===================
-3              -6.42        7     0.382                     0.624                        4.039                4.808
-2              -4.28        9     0.396                     0.544                        2.812                3.581
-1              -2.14        12    0.409                     0.487                        2.041                2.810
+0              +0.00        15    0.379                     0.422                        1.270                2.039
+1              +2.14        17    0.393                     0.291                        0.043                0.812
+2              +4.28        20    0.406                     0.160                        -0.728               0.041
+3              +6.42        23    0.376                     -0.182                       -1.499               -0.730
==============  ===========  ====  ========================  ===========================  ===================  ===================

The code is the one found at the first temperature, and "own code" is the threshold that a fresh
search at the second temperature would give. A negative threshold means that the level with no
carrier already lies above the rising trip. The case fails beyond about 1.5 sigma: a part with an
offset of −2 sigma calibrated at −40 C has DATA high with no carrier at 105 C, and one of +2 sigma
calibrated at 105 C keeps DATA high after the first carrier at −40 C (falling margin −0.73 mV)
with a threshold of 0.16 mV. Within ±1 sigma the margins stay positive, but the threshold leaves
the 0.3 to 0.8 mV window at +1 sigma either way (0.783 mV hot, 0.291 mV cold). The table takes
the whole offset as of V_T kind; the part that comes from the load resistors is PTAT like the
unit and does not drift, so a real part lies between this table and no drift. The receiver
searches again at every power-up, so the case applies to a part that stays enabled across such
a swing of temperature.

Input range
...........

Each off half-bit after a carrier reads low only once the envelope has fallen to the falling
trip, τ·ln(A/A_fall) later, within 0.9 of a half-bit less the filter's delay. The record gives
that amplitude and the bit errors of the decode bench's 8-bit pattern through the model with no
noise.

===============================  ========  ===========  ===========
``make model-records``           tt, 27 C  slow, −40 C  fast, 105 C
===============================  ========  ===========  ===========
threshold (mV)                   0.497     0.399        0.664
falling trip, as amplitude (mV)  0.367     0.277        0.502
filter delay (us)                13.9      21.5         7.9
largest A, ring-down (mV)        2.54      1.65         3.91
bit errors at 1 mV               0         0            0
at 2 mV                          0         5            0
at 3 mV                          5         5            0
at 10 mV                         5         5            5
at 30 mV                         6         8            5
at 100 mV                        8         8            8
input range (model)              2 mV      1 mV         3 mV
input range (transistors)        2 mV      1 mV         3 mV
===============================  ========  ===========  ===========

``make overload`` (transistors, schematic with the extracted multiplier) recorded an input range
of 2 mV at tt, 1 mV at slow and 3 mV at fast, and 5 bit errors at 10 mV at tt.
