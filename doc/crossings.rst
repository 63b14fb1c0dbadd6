Crossings of the specification's ranges
=======================================

The locked corners combine process, supply, temperature and passives in three ways (tt at 1.2 V
and 27 C; ss at 1.08 V and −40 C with wcs passives; ff at 1.32 V and 105 C with bcs passives).
The specification's ranges allow other combinations, and ``make crossings`` runs the shortest
bench of each block (``bias_startup``, ``gain``, ``squarer``, ``comparator``) and then the
``decode`` deck once at each of them. The supply and temperature crossings are the locked slow
and fast corners with ``at`` (passives as in that corner). ``at`` sets deck parameters only, so
the passives' crossings run on four corners of a throw-away configuration that the target writes
(``signoff/dev_crossings.toml``). Every figure is from the schematic.

Two design versions appear below. "Before" is the schematic with the comparator's NOR output and
the followers on VCM; those decode runs were made with the same deck and ``signoff sim`` before
the fixes. "After" is this version: the comparator's Schmitt trigger, the followers on
VCM_FOLLOWER, and extra edges counted by the decode script up to the last sampling instant.

Decode
------

.. list-table::
   :header-rows: 1
   :widths: 22 12 30 10 26

   * - Crossing
     - Version
     - Figures
     - Met
     - Run
   * - ff, 1.08 V, 105 C, bcs
     - before
     - 8 bit errors, READY 768 us, code 14; core V_DS 47 mV, filtered signal 1.3 mV
     - no
     - decode, fast with vdd = 1.08
   * - ff, 1.08 V, 105 C, bcs
     - after
     - 0 bit errors, extra edges 0, READY 768 us, code 14, window 81.3 us, 49,941 time points
     - yes
     - ``make crossings`` (ff_hot_1v08)
   * - ss, 1.08 V, 105 C, wcs
     - before
     - 8 bit errors, code 5, 207,000 time points
     - no
     - decode, slow with temp = 105
   * - ss, 1.08 V, 105 C, wcs
     - after
     - 0 bit errors, extra edges 0, code 14, window 99.4 us, 49,422 time points
     - yes
     - ``make crossings`` (ss_hot_1v08)
   * - ff, −40 C, 1.32 V, bcs
     - before
     - 0 bit errors, 42 DATA edges for 12 envelope transitions, window 59 us
     - no (edges)
     - decode, fast with temp = −40
   * - ff, −40 C, 1.32 V, bcs
     - after
     - 0 bit errors, extra edges 0, code 14, window 61.9 us
     - yes
     - ``make crossings`` (ff_cold_1v32)
   * - ss, −40 C, 1.32 V, wcs
     - before
     - 0 bit errors, window 59 us
     - yes
     - decode, slow with vdd = 1.32
   * - ss, −40 C, 1.32 V, wcs
     - after
     - 0 bit errors, extra edges 0, READY 798 us, code 14, window 62.5 us
     - yes
     - ``make crossings`` (ss_cold_1v32)
   * - tt, 1.2 V, 27 C, wcs
     - before
     - 0 bit errors, window 78 us
     - yes
     - decode, tt_wcs
   * - tt, 1.2 V, 27 C, wcs
     - after
     - 0 bit errors, extra edges 0, code 14, window 81.9 us
     - yes
     - ``make crossings`` (tt_wcs)
   * - tt, 1.2 V, 27 C, bcs
     - before
     - 0 bit errors, window 93 us
     - yes
     - decode, tt_bcs
   * - tt, 1.2 V, 27 C, bcs
     - after
     - 0 bit errors, extra edges 0, code 14, window 96.3 us
     - yes
     - ``make crossings`` (tt_bcs)
   * - ss, 1.08 V, −40 C, bcs
     - before
     - 0 bit errors, window 88 us
     - yes
     - decode, slow_bcs
   * - ss, 1.08 V, −40 C, bcs
     - after
     - 0 bit errors, extra edges 0, code 14, window 89.4 us
     - yes
     - ``make crossings`` (slow_bcs)
   * - ff, 1.32 V, 105 C, wcs
     - after
     - READY never rises (BIAS_OK stays low), 8 bit errors, no edge count
     - no
     - ``make crossings`` (fast_wcs)

The decode deck was also run at tt with 1.08 V, with 105 C and with −40 C (0 bit errors and no
extra edge in each, windows 95.6, 108.8 and 68.8 us, core V_DS 0.39, 0.42 and 0.57 V).

Blocks, after
-------------

.. list-table::
   :header-rows: 1
   :widths: 22 16 36 10 16

   * - Crossing
     - Block
     - Figures
     - Met
     - Run
   * - ss, −40 C, 1.32 V, wcs
     - bias_startup
     - start-up 19.0 us, I_B 127 nA, I_B·R_B/(U_T ln 8) 1.17
     - yes
     - ``make crossings`` (ss_cold_1v32)
   * - ss, −40 C, 1.32 V, wcs
     - gain
     - gain at the gates 29.8, preamplifier 2.07 uA
     - printed
     - ``make crossings`` (ss_cold_1v32)
   * - ss, −40 C, 1.32 V, wcs
     - squarer
     - a = 23.84 uV/mV² against 25.27, core V_DS 0.565 V
     - printed
     - ``make crossings`` (ss_cold_1v32)
   * - ss, −40 C, 1.32 V, wcs
     - comparator
     - offset 0.55 mV, hysteresis 1.04 mV, delay 6.2 us, input 0.164 V below VDD
     - printed
     - ``make crossings`` (ss_cold_1v32)
   * - ss, 1.08 V, 105 C, wcs
     - bias_startup
     - start-up 14.4 us, I_B 317 nA, I_B·R_B/(U_T ln 8) 1.29
     - yes
     - ``make crossings`` (ss_hot_1v08)
   * - ss, 1.08 V, 105 C, wcs
     - gain
     - gain at the gates 24.1, preamplifier 4.94 uA
     - printed
     - ``make crossings`` (ss_hot_1v08)
   * - ss, 1.08 V, 105 C, wcs
     - squarer
     - a = 9.69 uV/mV² against 10.05, core V_DS 0.162 V
     - printed
     - ``make crossings`` (ss_hot_1v08)
   * - ss, 1.08 V, 105 C, wcs
     - comparator
     - offset 0.17 mV, hysteresis 1.33 mV, delay 4.0 us, input 0.319 V below VDD
     - printed
     - ``make crossings`` (ss_hot_1v08)
   * - ff, 1.08 V, 105 C, bcs
     - bias_startup
     - start-up 10.4 us, I_B 524 nA, I_B·R_B/(U_T ln 8) 1.30
     - yes
     - ``make crossings`` (ff_hot_1v08)
   * - ff, 1.08 V, 105 C, bcs
     - gain
     - gain at the gates 22.7, preamplifier 8.30 uA
     - printed
     - ``make crossings`` (ff_hot_1v08)
   * - ff, 1.08 V, 105 C, bcs
     - squarer
     - a = 6.89 uV/mV² against 7.14, core V_DS 0.219 V
     - printed
     - ``make crossings`` (ff_hot_1v08)
   * - ff, 1.08 V, 105 C, bcs
     - comparator
     - offset 0.13 mV, hysteresis 1.60 mV, delay 3.0 us, input 0.317 V below VDD
     - printed
     - ``make crossings`` (ff_hot_1v08)
   * - ff, −40 C, 1.32 V, bcs
     - bias_startup
     - start-up 13.2 us, I_B 218 nA, I_B·R_B/(U_T ln 8) 1.21
     - yes
     - ``make crossings`` (ff_cold_1v32)
   * - ff, −40 C, 1.32 V, bcs
     - gain
     - gain at the gates 30.0, preamplifier 3.54 uA
     - printed
     - ``make crossings`` (ff_cold_1v32)
   * - ff, −40 C, 1.32 V, bcs
     - squarer
     - a = 16.14 uV/mV² against 17.10, core V_DS 0.603 V
     - printed
     - ``make crossings`` (ff_cold_1v32)
   * - ff, −40 C, 1.32 V, bcs
     - comparator
     - offset 0.21 mV, hysteresis 1.43 mV, delay 4.0 us, input 0.175 V below VDD
     - printed
     - ``make crossings`` (ff_cold_1v32)
   * - tt, 1.2 V, 27 C, wcs
     - bias_startup
     - start-up 15.4 us, I_B 201 nA, I_B·R_B/(U_T ln 8) 1.24
     - yes
     - ``make crossings`` (tt_wcs)
   * - tt, 1.2 V, 27 C, wcs
     - gain
     - gain at the gates 29.3, preamplifier 3.24 uA
     - printed
     - ``make crossings`` (tt_wcs)
   * - tt, 1.2 V, 27 C, wcs
     - squarer
     - a = 15.63 uV/mV² against 16.32, core V_DS 0.324 V
     - printed
     - ``make crossings`` (tt_wcs)
   * - tt, 1.2 V, 27 C, wcs
     - comparator
     - offset 0.27 mV, hysteresis 1.35 mV, delay 4.8 us, input 0.239 V below VDD
     - printed
     - ``make crossings`` (tt_wcs)
   * - tt, 1.2 V, 27 C, bcs
     - bias_startup
     - start-up 13.2 us, I_B 334 nA, I_B·R_B/(U_T ln 8) 1.23
     - yes
     - ``make crossings`` (tt_bcs)
   * - tt, 1.2 V, 27 C, bcs
     - gain
     - gain at the gates 27.7, preamplifier 5.37 uA
     - printed
     - ``make crossings`` (tt_bcs)
   * - tt, 1.2 V, 27 C, bcs
     - squarer
     - a = 10.57 uV/mV² against 11.04, core V_DS 0.445 V
     - printed
     - ``make crossings`` (tt_bcs)
   * - tt, 1.2 V, 27 C, bcs
     - comparator
     - offset 0.22 mV, hysteresis 1.27 mV, delay 3.4 us, input 0.236 V below VDD
     - printed
     - ``make crossings`` (tt_bcs)
   * - ss, 1.08 V, −40 C, bcs
     - bias_startup
     - start-up 16.8 us, I_B 212 nA, I_B·R_B/(U_T ln 8) 1.17
     - yes
     - ``make crossings`` (slow_bcs)
   * - ss, 1.08 V, −40 C, bcs
     - gain
     - gain at the gates 27.1, preamplifier 3.43 uA
     - printed
     - ``make crossings`` (slow_bcs)
   * - ss, 1.08 V, −40 C, bcs
     - squarer
     - a = 14.95 uV/mV² against 15.85, core V_DS 0.436 V
     - printed
     - ``make crossings`` (slow_bcs)
   * - ss, 1.08 V, −40 C, bcs
     - comparator
     - offset 0.76 mV, hysteresis 1.11 mV, delay 5.2 us, input 0.165 V below VDD
     - printed
     - ``make crossings`` (slow_bcs)
   * - ff, 1.32 V, 105 C, wcs
     - bias_startup
     - ngspice stopped at 2155 us (timestep too small)
     - no
     - ``make crossings`` (fast_wcs)
   * - ff, 1.32 V, 105 C, wcs
     - gain
     - gain at the gates 29.0, preamplifier 5.06 uA
     - printed
     - ``make crossings`` (fast_wcs)
   * - ff, 1.32 V, 105 C, wcs
     - squarer
     - a = 10.70 uV/mV² against 11.09, core V_DS 0.323 V
     - printed
     - ``make crossings`` (fast_wcs)
   * - ff, 1.32 V, 105 C, wcs
     - comparator
     - offset 0.27 mV, hysteresis 1.73 mV, delay 4.8 us, input 0.332 V below VDD
     - printed
     - ``make crossings`` (fast_wcs)

The squarer bench holds its gates at 0.7 V from a fixture, so its core V_DS is not the
receiver's; the receiver's own levels are printed by the decode deck (``core_vds_v`` and the
multiplier's gate, source, tail and output levels after calibration). The comparator bench takes
its input level from a multiplier at rest, as the receiver does, so at ss and −40 C its input
sits only 0.16 V below VDD; the input pair's V_DS is then 50 to 70 mV and the systematic offset
rises to 0.55 to 0.88 mV, which the trim search removes. At ff, 1.32 V, 105 C with wcs passives
the bias bench stopped in its third case (supply ramp, ngspice "timestep too small"), after the
first two had started in 11.4 us.

Rows and open cases
-------------------

The crossings that failed on the first schematic and can be written with ``at`` are rows of
``signoff/lfwake.toml``: ``decode_fast_hot_low_supply`` and ``extra_edges_fast_hot_low_supply``
(fast with vdd = 1.08), ``decode_slow_hot`` and ``extra_edges_slow_hot`` (slow with temp = 105)
and ``extra_edges_fast_cold`` (fast with temp = −40). The passives' crossings cannot be written
with ``at``, which sets only deck parameters, and a corner added to the configuration would run
every row there. The ff, 1.32 V, 105 C crossing with wcs passives, where BIAS_OK never rises, is
therefore recorded here and not held by a row.

The "after" runs above were made on the signal chain's own branch, with the multiplier as a
schematic. On the version that lands (the extracted multiplier, the bias cell's stacked delay
reset, the logic's outputs low in reset and no half-step), the clean-clone run of ``.ci/run`` holds
the crossing rows: at ff, 1.08 V, 105 C 0 bit errors, no extra edge, code 15, window 60.6 us and
core V_DS 0.345 V; at ss, 1.08 V, 105 C 0 bit errors, no extra edge, code 15, window 80.0 us and
core V_DS 0.275 V; at ff, 1.32 V, −40 C no extra edge and a window of 72.5 us. The block benches
and the passives' crossings were not run again on that version.

The fix for that crossing came after the table above. The bias cell's settling delay is now reset
through a stack of two 0.15u/1u NMOS and its inverter switches near mid-supply. At ff, 1.32 V,
105 C with wcs passives the ``bias_startup`` bench then reads a start-up of 11.4 us with BIAS_OK
28 us after EN, the ``ready`` bench 750 us (its worst of the 10 us ramp, the 500 us ramp, the EN
step and the EN pulse), and the ``decode`` deck code 15, 0 bit errors, no extra edge and a window
of 101 us (schematic, ``signoff sim`` on a throw-away configuration with that corner). It stands
in the pending list under a key of its own, because it cannot be a row.

Input range
-----------

``make overload`` decodes the burst at 2, 3, 10, 30 and 100 mV peak at tt, slow and fast. On the
first landed schematic (before the comparator's Schmitt trigger and the followers' new bias) it
gave:

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14

   * - Corner
     - 2 mV
     - 3 mV
     - 10 mV
     - 30 mV
     - 100 mV
   * - tt
     - 5
     - 5
     - 5
     - 8
     - 8
   * - slow
     - 5
     - 5
     - 5
     - 8
     - 8
   * - fast
     - 0
     - 0
     - 5
     - 5
     - 8

On the version that lands (the Schmitt-trigger comparator, the followers on VCM_FOLLOWER, the
extracted multiplier, no half-step) the same amplitudes gave:

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14

   * - Corner
     - 2 mV
     - 3 mV
     - 10 mV
     - 30 mV
     - 100 mV
   * - tt
     - 0
     - 5
     - 5
     - 8
     - 8
   * - slow
     - 5
     - 5
     - 5
     - 8
     - 8
   * - fast
     - 0
     - 0
     - 5
     - 5
     - 8

The figures are bit errors of the 8-bit pattern (``make overload``, schematic with the extracted
multiplier; the run was stopped once these fifteen points were done, before the extra points
that the crossing rows then added).

On the six-bit trim with the preamplifier's VCM on a second pair replica (``make overload`` on the
circuits of commit c01476a, without mismatch samples, schematic with the extracted multiplier) the
bit errors are the same at every point: tt 0, 5, 5, 8 and 8, slow 5, 5, 5, 8 and 8, fast 0, 0, 5,
5 and 8 at 2, 3, 10, 30 and 100 mV. The 3 mV burst at tt also gives 2 extra and 2 missing edges;
from 10 mV on, 4 to 10 transitions have no DATA edge. DATA's rise comes sooner as the amplitude
grows (27 to 31 us at 2 mV, 12 us at 10 mV, 5 us at 100 mV at tt) and its fall later (104 to
107 us at 2 mV, 185 to 189 us at 10 mV at tt), so a host's edge-timing decode reads 8 of 8 bits
wrong at every one of these points; the datasheet's table of edges gives the delays and widths. The largest amplitude that decodes without error is
therefore 2 mV at tt, 1 mV at slow (the decode row) and 3 mV at fast. Each off half-bit after the
carrier ends late by τ·ln(A/A_th), with the tank's τ = 51 us, so a strong carrier swallows the off
half-bits. The row decode_10mv holds the 10 mV case at tt and stands in the pending list until a
slice that follows the signal is built.

Hot, low-supply crossings: every row's bench
--------------------------------------------

At ff, 1.08 V, 105 C the threshold lay above the window, so every row's shortest bench was run at
the two hot, low-supply crossings, ff, 1.08 V, 105 C with bcs passives (``--corner fast --at
vdd=1.08``) and ss, 1.08 V, 105 C with wcs passives (``--corner slow --at temp=105``), and
``make crossings`` now runs them all. "Before" is the landed schematic of commit cf79bbd, "after"
the schematic with VCM on a second pair replica and 5% longer loads (doc/failures.rst, "Threshold
above the window at 1.08 V and 105 C"). Every figure is from ``signoff sim`` of that bench with
``--samples 0``, schematic with the extracted multiplier. "This version" adds the six-bit trim
with its threshold step of 8 units (doc/failures.rst, "DATA late after the carrier in mismatch
samples at the cold corner"), which raises the threshold by about 6%; its figures come from
``signoff sim`` of every row's bench at both crossings on commit 307eb51. The threshold deck's
ramp now ends at 1.0 mV at the pins, so a threshold above the window gives a figure.

.. list-table::
   :header-rows: 1
   :widths: 26 24 24 24

   * - Figure
     - Version
     - ff, 1.08 V, 105 C
     - ss, 1.08 V, 105 C
   * - threshold (mV, 0.3 to 0.8)
     - before
     - 0.802 (code 15), missed
     - 0.733 (code 15)
   * - threshold (mV, 0.3 to 0.8)
     - after
     - 0.690 (code 15)
     - 0.646 (code 15)
   * - threshold (mV, 0.3 to 0.8)
     - this version
     - 0.751 (code 31 of 0 to 63)
     - 0.684 (code 31)
   * - uncalibrated threshold (mV)
     - before
     - 0.909
     - 0.826
   * - uncalibrated threshold (mV)
     - after
     - 0.790
     - 0.726
   * - uncalibrated threshold (mV)
     - this version
     - 0.805
     - 0.758
   * - gain, pins to multiplier gates (``gain`` bench)
     - before
     - 22.5
     - 23.7
   * - gain, pins to multiplier gates (``gain`` bench)
     - after
     - 25.1
     - 25.5
   * - gain, pins to multiplier gates (``gain`` bench)
     - this version
     - 25.1
     - 25.5
   * - gain in the chain, 1 mV carrier (probe)
     - before
     - 22.9
     - 24.7
   * - gain in the chain, 1 mV carrier (probe)
     - after
     - 26.5
     - 28.1
   * - stage 1: load drop, pair V_DS, tail V_DS (V, probe)
     - before
     - 0.340, 0.267, 0.465
     - 0.343, 0.274, 0.452
   * - stage 1: load drop, pair V_DS, tail V_DS (V, probe)
     - after
     - 0.334, 0.477, 0.266
     - 0.340, 0.432, 0.305
   * - stage 2: load drop, pair V_DS, tail V_DS (V, probe)
     - before
     - 0.340, 0.244, 0.492
     - 0.344, 0.251, 0.478
   * - stage 2: load drop, pair V_DS, tail V_DS (V, probe)
     - after
     - 0.334, 0.454, 0.291
     - 0.341, 0.408, 0.329
   * - multiplier gates, core V_DS, tail V_DS (V, probe)
     - before
     - 0.454, 0.345, 0.410
     - 0.575, 0.275, 0.471
   * - multiplier gates, core V_DS, tail V_DS (V, probe)
     - after
     - 0.439, 0.364, 0.399
     - 0.561, 0.293, 0.461

The probe is a deck of the whole chain with the search bypassed, its levels read at 480 us with no
carrier and its gain from a 1 mV carrier at 720 to 800 us (not a committed bench). At ff, 1.32 V,
105 C it read a chain gain of 27.7 before and 30.5 after, so the gain at 1.08 V rose from 0.83 to
0.87 of that at 1.32 V. The ``gain`` bench's fixture now makes VCM as the bias cell does (a pair
replica on VCM_FOLLOWER plus a PTAT step), and prints the pairs' V_DS. Its "before" figures are
those of its earlier fixture on the landed schematic.

With the gain bench's stage 1 and stage 2 on this version: load drop 0.330 and 0.330 V, pair V_DS
0.459 and 0.435 V, tail V_DS 0.288 and 0.313 V at ff, 1.08 V, 105 C; 0.331 and 0.332 V, 0.424 and
0.400 V, 0.322 and 0.346 V at ss, 1.08 V, 105 C.

Every row's bench on this version (commit 307eb51, ``signoff sim`` with ``--samples 0``):

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Bench
     - ff, 1.08 V, 105 C
     - ss, 1.08 V, 105 C
   * - threshold
     - 0.751 mV, code 31
     - 0.684 mV, code 31
   * - uncalibrated
     - 0.805 mV
     - 0.758 mV
   * - decode
     - 0 bit errors, no extra or missing edge, code 31, READY 832 us, window 78.8 us, core
       V_DS 0.371 V; rise delay 79.3 to 82.8 us, fall delay 37.4 to 41.4 us, single on half-bit
       79.6 to 84.0 us wide, single off half-bit 163.2 to 166.1 us, edge-timing decode 8 bit errors
     - 0 bit errors, no extra or missing edge, code 31, READY 832 us, window 91.3 us, core V_DS
       0.300 V; rise 79.1 to 82.5 us, fall 49.1 to 53.5 us, single on 91.6 to 96.2 us, single off
       150.7 to 154.2 us, edge-timing decode 8 bit errors
   * - quiet
     - 0 edges
     - 0 edges
   * - ready
     - 821.9 us (10 us ramp 821.9, 500 us ramp 644.2, EN step 813.9)
     - 821.8 us (10 us ramp 821.8, 500 us ramp 705.2, EN step 813.9)
   * - brownout
     - READY again 810.4 us after the supply's return, 0 bit errors, no extra or missing edge
     - 810.4 us, 0 bit errors, no extra or missing edge
   * - ramp_threshold
     - 0.739 mV, code 31, BIAS_OK at 0.635 V
     - 0.690 mV, code 31, BIAS_OK at 0.799 V
   * - bias_startup
     - 10.4 us, I_B 513 nA, I_B·R_B/(U_T ln 8) 1.27, VCM 0.288 V
     - 14.4 us, I_B 312 nA, 1.27, VCM 0.386 V
   * - gain
     - 25.1 to the gates, stage gains 6.19 and 5.98
     - 25.5, stage gains 6.11 and 5.89
   * - squarer
     - a = 6.89 uV/mV² against 7.14, threshold step 8.02 units, ripple 0.44 mV
     - a = 9.74 uV/mV² against 10.10, 8.01 units, ripple 0.18 mV
   * - comparator
     - offset 0.17 mV, hysteresis 1.53 mV, delay 3 us
     - offset 0.19 mV, hysteresis 1.28 mV, delay 4 us
   * - supply
     - 13.8 uA analog
     - 8.29 uA analog
   * - powerdown
     - 171 nA analog
     - 7.3 nA analog

Every row that gates met; the stretch rows of the edge-timing decode did not. The threshold at ff,
1.08 V, 105 C lies 0.049 mV (6%) below the window's top: the calibrated threshold follows about
T^1.5 (the step's unit is PTAT and the squarer's conversion falls about as 1/T²), so over the whole
range it runs from 0.372 mV at slow to 0.751 mV here, and a mismatch sample at this crossing may
leave the window (0.552 to 0.693 mV over 20 samples at fast, 1.32 V). The active-current row holds
at typical only (8 uA), so 13.8 and 8.29 uA are printed, not missed: the currents are PTAT and the
ff devices add to them. The ``decode`` deck at 10 mV gives 5 bit errors at both crossings, as at tt
(the pending row decode_10mv), and the host's edge-timing decode fails at both (pending:
data_edge_timing). No run stopped. The threshold and quiet runs at both crossings are rows
(threshold_fast_hot_low_supply, quiet_fast_hot_low_supply, threshold_slow_hot, quiet_slow_hot).

The figures of the "after" schematic before the six-bit trim, for comparison: decode 0 bit
errors at both crossings (windows 92.5 and 103.1 us), ready 730.2 and 730.3 us, brownout 705.1
and 735.7 us, ramp_threshold 0.707 and 0.648 mV, supply 13.8 and 8.28 uA, powerdown 160 and
7.1 nA.
