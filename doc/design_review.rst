Design review
=============

The plan was reviewed before any circuit was drawn, and again later on cases worked through by
hand. Each finding below names the failing case, its severity, the fix and the test or run that
covers it, with its state in the current schematic. Figures quoted here come from the runs named in
the datasheet section of the README.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - R1
     - The last coupler and the adders load stage 2, so the gain at the multiplier gates is about
       60% of the stage gain and the threshold rises by 1/0.6.
     - serious
     - Two PMOS source followers, wells on their sources, between the last coupler and the
       adders; k_th set from the gain measured with the real loads.
     - ``gain`` bench prints ``gain_gates`` with the real multiplier as load, at every corner CI
       runs; the ``threshold`` row. State: fixed; 28.8 at tt (row gain_at_gates).
   * - R2
     - With the degenerated core device on the substrate, I_B·R_B = U_T·ln K and a stage gives
       5.9/n.
     - serious
     - The degenerated device has its bulk on its own source, so I_B·R_B = n·U_T·ln K.
     - ``bias_startup`` bench prints ``ibrb_ratio`` = I_B·R_B/(U_T·ln K) at each corner.
       State: fixed with a PMOS core whose n-well is on its source; 1.24 at tt, 1.17 at slow, 1.31 at fast.
   * - R3
     - A SAR deciding each bit on the synchroniser's previous answer converges to a wrong code.
     - serious
     - Three cycles a bit: trial at edge 0, CMP sampled at edge 2, decision at edge 3. The
       fixed half-step of the plan was later dropped (see the design failures), so the residue
       is one-sided.
     - ``logic_bench`` row: 721 offsets on a 0.1-unit grid, CMP through two 6.4 us poles, each
       compared with an ideal search; codes are within one step everywhere and exact 0.25 units
       or more from a decision level, and the timing is checked edge by edge. The planted
       early-decision fault gives 4368 failed checks. State: covered, met
   * - R4
     - With EN tied high and the supply ramped, the logic starts unknown and may search on an
       unbiased chain.
     - serious
     - Reset = not (EN and BIAS_OK) released through a two-flop synchroniser; BIAS_OK from a
       mirrored copy of the core current.
     - ``ready`` bench: supply ramps of 10 us and 500 us with EN high, then an EN step.
       State: fixed; READY 729 us after a 10 us ramp, 569 us after a 500 us ramp (from VDD within 1% of 1.08 V), 754 us after an EN step, at tt.
   * - R5
     - The threshold's trip level was undefined, so the figure could be taken against the wrong
       level.
     - serious
     - V_trip from DATA's first rise on a slow ramp, V = a·A² + b from 0.4 and 0.8 mV held for
       five tank time constants, threshold √((V_trip − b)/a).
     - ``threshold`` bench and the known-answer tests of its fit (tests/test_threshold.py).
       State: fixed; threshold 0.43 mV at tt, 0.38 mV at slow.
   * - R6
     - Sampling each half-bit at its centre fails at the slow corner, where the output crosses
       late.
     - serious
     - Sampling at 0.9 of each half-bit from the transmitter's timing; the valid window is
       printed.
     - ``decode`` bench prints ``window_us``. State: fixed; no bit error at tt, slow and fast, valid window 86, 73 and 118 us.
   * - R7
     - A pair at an inversion coefficient of 0.1 loses 5 to 10% of gm/I at the fast corner.
     - serious
     - Inversion coefficient of 0.02 or less at typical for the pairs, the multiplier and the
       bias core, gm/I listed per corner from the operating point.
     - ``gain``, ``squarer`` and ``bias_startup`` benches print gm/I·U_T and the inversion
       coefficient. State: partly met; stage-1 pair 0.014 and bias core diode 0.009 at tt, multiplier core 0.015 against a weak-inversion replica; the mirror units are in moderate inversion by design (see the design failures).
   * - R8
     - Weak-inversion devices whose gate is only pulled to a rail leak about 200 nA in all at
       the fast corner.
     - serious
     - A small series off-device in every branch, VCM at VSS, start-up off, DATA low.
     - ``powerdown`` row at the fast corner. State: fixed; 162 nA at fast against 200 nA, above the 100 nA design target.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - S1
     - EN high and VDD rising to 1.2 V in 5 ms: BIAS_OK rises with the core current near
       V_GS + 0.17 V, but the comparator needs about V_GS + 0.38 V, so the last trim decision
       (21 cycles after BIAS_OK) is taken with a starved comparator and a wrong code stays until
       EN is toggled.
     - serious
     - BIAS_OK also requires a replica branch that sees the comparator's and multiplier's
       headroom.
     - A 5 ms ramp on a mismatch sample that checks the resulting threshold. State: fixed. The
       wrong code at slow came from the trim DAC, not from the comparator: the units' gate line
       was fed through a pass switch with about 0.4 V of drive and lagged its diode by 0.1 to
       0.2 V on the ramp (Design failures, trim DAC gate line starved on a slow supply ramp).
       With the gate line on the diode, BIAS_OK still rises at 0.94 V at slow and the search
       decides as after a supply step down to 0.95 V. Rows threshold_slow_ramp (5 samples at tt)
       and threshold_slow_ramp_corners (slow, fast) are met; figures in the README.
   * - S2
     - No configuration checks the drawn multiplier for DRC and LVS, so a layout with a spacing
       error or a missing dummy connection still simulates correctly after extraction.
     - serious
     - A second configuration of kind analog for the multiplier cell with its own limits file;
       the receiver uses the extracted multiplier only from a layout that passes it.
     - signoff/multiplier.toml: zero DRC errors, LVS match, the extracted netlist and the rows
       multiplier_conversion and multiplier_offset; the planted layout fault (an adder's end on
       the wrong gate) must fail lvs. State: fixed.

Review of the first landed schematic
------------------------------------

The landed receiver was run with the decode deck at crossings of the specification's ranges, with
a probe of the chain's levels and with the waveforms of the CI run, and its netlists were read by
one reviewer. The cases and their state on this version follow.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - T1
     - ff at 1.08 V and 105 C is deaf: the multiplier core sits at V_DS = 47 mV (gates 0.79 V,
       outputs 0.76 V), the filtered signal is 1.3 mV and all 8 bits are lost. At ss, 1.08 V,
       105 C the search ends at code 5 with 8 bit errors.
     - serious
     - The followers are biased from VCM_FOLLOWER, the stage-1 pair's V_GS plus a third of
       VCM's PTAT step, tapped from the VCM resistor. The core keeps 0.28 to 0.35 V and the tail
       0.41 to 0.47 V at 1.08 V and 105 C (headroom table in the README).
     - Rows decode_fast_hot_low_supply, extra_edges_fast_hot_low_supply, decode_slow_hot and
       extra_edges_slow_hot; ``make crossings``. State: fixed, 0 bit errors and code 14 at both
       crossings (doc/crossings.rst).
   * - T2
     - ff, 1.32 V, 105 C with wcs passives: BIAS_OK never rises, so no search runs and the
       couplers stay shorted.
     - serious
     - The settling delay charged 0.5 pF with I_B/16 (20 nA with wcs resistors) against the
       leakage of its 0.5u/0.5u reset NMOS at 105 C and stalled below its inverter's trip. The
       reset is now a stack of two 0.15u/1u NMOS and the inverter switches near mid-supply.
     - ``make crossings`` and the runs recorded in doc/crossings.rst: BIAS_OK 28 us after EN,
       READY 768 us, 0 bit errors at that crossing. The passives' corner cannot be a row of the
       configuration (a row's ``at`` sets deck parameters only), so it stands in the pending
       list with a reason starting 'tool:'. State: fixed.
   * - T3
     - DATA chatters: 18 edges for 12 envelope transitions at tt and 162 at fast, in bursts a
       few ns apart. The sampled decode hid it, and the fast threshold run needed four times the
       time points.
     - serious
     - The comparator's output NOR crept through its switching point while the steering
       switches' gate-drain charge fed OUT back into O1 against the hysteresis current. A
       Schmitt trigger now sits between O2 and OUT, with capacitors that slow its snap to about
       10 ns.
     - Row extra_edges at every corner and extra_edges_fast_cold (ff, 1.32 V, −40 C). State:
       fixed, 0 extra edges at tt, slow, fast and at every crossing run.
   * - T4
     - A supply dip with EN high: the start-up latch and BIAS_OK's delay are set only, so
       BIAS_OK returns at once with no kick and no delay, and the search may run on a collapsed
       bias.
     - serious
     - A live start-up (a weak PMOS against a unit copy of the core holds the kick while the
       core carries less than a fifth of I_B), a settling delay reset by the kick, by a lack of
       headroom and when off, and a follower replica, were built and recovered in 733 to 763 us
       on their own branch. Merged into the receiver they stopped ngspice at the slow corner and
       let BIAS_OK rise at 0.53 to 0.67 V on a slow ramp, so they were not kept. The stacked reset of
       the settling delay (T2) is kept, and with it the dip pulls BIAS_OK low.
     - Rows brownout and brownout_decode (``brownout`` bench, every corner). State: met with
       the set-only start-up and the stacked delay reset: BIAS_OK falls in the dip, READY is
       back 702 to 733 us after the supply and the burst after it decodes; the live start-up
       stays unmerged.
   * - T5
     - The logic's outputs reach VDD-domain gates from buffers on VDDD; 0.1 V between the rails
       multiplies their leakage.
     - minor
     - VDDD is stated as the same supply as VDD at the chip level, split only so that the
       benches can meter the analog current. While EN is low the logic is held in reset, so every
       output sits at its reset level.
     - ``powerdown`` bench with VDDD equal to VDD, 0.1 V above and 0.1 V below, the worst
       taken as the powerdown row at fast. State: fixed, figures in the README.
   * - T6
     - Input range of 1 to 2 mV: each off half-bit after carrier ends late by τ·ln(A/A_th) with
       the tank's τ = 51 us, so a strong carrier swallows the off half-bits.
     - serious
     - A slice that follows the signal. It comes after the specification is built, so no change
       is made here.
     - ``make overload`` and the row decode_10mv, which stands in the pending list. State:
       open; the input range is given in the README.
   * - T7
     - The trim unit is PTAT while a V_T offset is not, so in trim units the offset goes as 1/T
       and a code found cold drifts when the part heats.
     - moderate
     - None in the circuit: the receiver searches again at every power-up.
     - The model's frozen-code record (``make model-records``, doc/model.rst), which takes the
       whole offset as a V_T offset. With the code frozen at one end of −40 to 105 C the margins
       to the comparator's trips stay positive within ±1 sigma of the offset (2.14 mV), but the
       threshold leaves the window at +1 sigma (0.783 mV hot, 0.291 mV cold). At 2 sigma DATA
       sticks high. State: open for a part that stays enabled across the whole temperature swing.

Review of the specification as built
------------------------------------

The landed receiver (schematic with the extracted multiplier) was run with every row's bench at the
hot, low-supply crossings, with the decode and threshold decks in mismatch at slow, and with the
decode waveforms' own edges. V1 to V5 are taken up here; the review's V6 (input range at slow) and
V7 (a ngspice stop in a mismatch run) belong to the input-range work and stand in the pending list
(input_range_slow, ngspice_stop_count). "This version" is the schematic of the six-bit trim and of
the preamplifier's VCM on a second pair replica; its figures come from ``signoff sim`` of the
named bench with ``--samples 0`` at the crossing, or with the named samples, schematic with the
extracted multiplier.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - V1
     - ff, 1.08 V, 105 C: the threshold deck's ramp ended at 0.798 mV at the pins and DATA never
       rose, so no figure came out; with the ramp taken to 1.0 mV it read 0.802 mV, and 0.733 mV
       at ss, 1.08 V, 105 C. The gain to the gates was 22.5 against 26.4 at 1.32 V: VCM sat three
       segments above a pair V_GS, so the pairs kept 0.24 to 0.27 V of V_DS and the tails 0.47 to
       0.49 V.
     - serious
     - The threshold and uncalibrated decks ramp to about 1.0 mV at the pins. VCM is a second pair
       replica on VCM_FOLLOWER plus 0.4 of a segment, so the tails keep about a pair V_GS plus 1.4
       segments (0.27 to 0.34 V) and the pairs 0.40 to 0.48 V at 1.08 V and 105 C; the loads are
       5% longer for the tails' full 8·I_B (Design failures, threshold above the window at 1.08 V
       and 105 C).
     - Rows threshold_fast_hot_low_supply, quiet_fast_hot_low_supply, threshold_slow_hot and
       quiet_slow_hot; ``make crossings`` runs every row's bench there (doc/crossings.rst). State:
       met. This version: threshold 0.751 mV at ff, 1.08 V, 105 C (0.049 mV, 6%, below 0.8 mV)
       and 0.684 mV at ss, 1.08 V, 105 C; uncalibrated 0.805 and 0.758 mV; gain 25.1 and 25.5
       (``gain`` bench). The threshold's margin there is thin because the threshold follows
       about T^1.5 (0.372 mV at slow, 0.751 mV at ff, 1.08 V, 105 C).
   * - V2
     - Mismatch at slow: one of three decode samples gave 5 bit errors at 1 mV (threshold
       0.336 mV, code 7); DATA fell 127 to 132 us after each carrier, past the sample at 112.5 us.
     - serious
     - Six-bit search, a fourth clock cycle for the 16- and 8-code trials so that the low-pass has
       settled, and a threshold step of 8 units whose half-step centres the residue at ±1 unit
       (Design failures, DATA late after the carrier in mismatch samples at the cold corner).
     - Rows decode_slow_mismatch and extra_edges_slow_mismatch (``decode`` bench, samples 1 to 5
       at slow). State: open, listed. 0 extra and 0 missing edges in all five; bit errors 5, 0, 2,
       2 and 0 (codes 32, 35, 28, 25, 40): DATA falls 100 to 121 us after each carrier. At −40 C
       the threshold is low (0.31 to 0.42 mV over 20 samples) and each off half-bit after carrier
       ends late by τ·ln(A/A_th); the slice that follows the signal is not built.
   * - V3
     - Mismatch at slow: codes 3 to 25 of 0 to 31 (sigma about 7 codes), thresholds 0.318 to
       0.477 mV; the range covered about ±2.3 sigma at −40 C.
     - serious
     - Cause from the model's block runs on mismatch samples: the offset in volts is no wider
       cold, but the trim unit is (0.214 mV at slow against 0.303 mV at tt). A sixth bit of 32
       units; settled decisions and the centred residue as for V2 (Design failures, trim range
       short of the offset at the cold corner).
     - ``make mismatch-corners`` (outside CI). State: range met; spread open. The model's
       1,000-draw record gives a trim range of 8.0 sigma at tt, 7.5 at slow (−40 C) and 10.6 at
       fast (105 C), against 3.9, 3.3 and 6.8 before. Threshold deck, 20 samples: codes 22 to 40
       (sigma 5.4) and 0.308 to 0.417 mV (sigma 8.4%) at slow, codes 25 to 38 (sigma 3.7) and
       0.552 to 0.693 mV (5.2%) at fast. The spread at slow comes from the gain's spread at −40 C,
       which the trim does not see (pending: threshold_spread_slow).
   * - V4
     - DATA's pulse widths: the rise and fall delays from the envelope differ, so a single on
       half-bit came out 64 us wide at ff, 1.08 V, 105 C and 175 us at slow. The decode row samples
       on the transmitter's clock, which a host does not have.
     - serious
     - The ``decode`` bench prints the rise and fall delays, their worst spread, the widths of
       single and double pulses and a host's edge-timing decode (pulses classed as one or two
       half-bits within 25%), as ``edge_bit_errors``.
     - Stretch rows edge_decode, edge_decode_fast_hot_low_supply and edge_decode_slow_hot and the
       printed delay and width rows; the datasheet's table of edges. State: open, listed
       (data_edge_timing). This version: 0 edge bit errors at tt and fast, 8 of 8 at slow (rise
       46 to 50 us, fall 102 to 107 us), at ff, 1.08 V, 105 C (rise 79 to 83 us, fall 37 to 41 us)
       and at ss, 1.08 V, 105 C.
   * - V5
     - ``extra_edges`` read −4 with edges missing, and a negative figure passed its row.
     - moderate
     - The edge count reports extra and missing edges as two figures, neither of which can go
       negative.
     - Rows missing_edges, missing_edges_fast_hot_low_supply, missing_edges_slow_hot and
       missing_edges_fast_cold, and the tests of the edge count (tests/test_decode_edges.py). State:
       fixed; 0 missing edges at every point of the 1 mV burst; the 10 mV burst reads 4 missing
       edges.
