LF wake-up receiver, 125 kHz, IHP SG13G2
========================================

.. include:: datasheet_tables.rst
   :start-after: .. begin substitutions
   :end-before: .. end substitutions

The hibernate wake-up detector is a 125 kHz on-off-keyed wake-up receiver for a sensor-node chip
that sleeps most of the time. It is hard IP on IHP SG13G2, built from sg13_lv devices, rhigh
resistors and cap_cmim capacitors, and runs from 1.08 to 1.32 V over −40 to 105 C. A tuned coil
outside the core feeds the pins differentially, and the receiver hands the Manchester data of the
carrier's envelope to the chip on DATA.

Within 1 ms of EN the receiver biases itself, trims its own offset and raises READY, and from then
on it detects a carrier of 1 mV peak at the temperature of that search. The search runs only when
EN rises or after a supply dip, and the code is then held while EN stays high, so a host that keeps
the receiver enabled across a wide change of temperature drops EN for one clock cycle to search
again. With the code held from one end of −40 to 105 C to the other, DATA still falls after each
carrier and stays low without one within 1 sigma of offset, the threshold leaves the 0.3 to 0.8 mV
window at 1 sigma, and at 2 sigma DATA stays high (Model of the receiver, Frozen code against
temperature; model, typical process and supply). It draws under 8 uA while on at the typical
corner. Every current comes from one constant-gm cell with an rhigh resistor, so each current
times an rhigh resistance is proportional to absolute temperature and the preamplifier's gain is a
ratio of resistors. A gate-driven
four-quadrant multiplier with resistive voltage adders, run in weak inversion with both inputs
tied together, squares the amplified carrier (Design of four-quadrant analog multipliers,
Chapter 5). A passive low-pass keeps the envelope and a comparator with hysteresis gives DATA.

At every power-up a successive-approximation search in the calibration logic shorts the signal
path, nulls the combined multiplier and comparator offset with a 6-bit current DAC and then adds a
fixed threshold step of 8 trim units, 7 and a half-step of 1 that centres the search's residue. Since the squarer's gain goes as 1/(n·U_T)², the threshold
referred to the input rises with temperature, and the window of 0.3 to 0.8 mV peak allows for
this.

Every figure of this datasheet comes from the |run|, whose verdict was |verdict|, unless a section
names another record.

Block diagram
-------------

::

   coil L-C-R, Q = 20 (off-core)
    INP/INN ─► input   ─► stage 1 ─► coupler ─► stage 2 ─► coupler ─► followers ─► multiplier ─► low-pass ─► comparator ─► DATA
               coupler    x6.4       (short)    x6.2       (short)    PMOS        x = y,         2 poles    hysteresis,
               (short)                                                           squarer                   Schmitt output
                                                                                      ▲
                                                          trim DAC, 6 bit ────────────┤ threshold step with THR_EN
    bias: constant gm, rhigh, start-up ─► NBIAS, PBIAS, VCM, VCM_FOLLOWER, ENB, BIAS_OK
    calibration logic: CLK, EN, BIAS_OK, CMP ─► TRIM[5:0], CAL, THR_EN, HYST_EN, READY

The couplers marked "short" connect their outputs together while CAL is high, so that the search
sees the offset alone. The followers buffer the second stage from the multiplier's resistive
adders. The multiplier core is the one drawn block; its layout is shown at the end.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Type
     - Function
   * - VDD, VSS
     - supply
     - Analog supply, 1.08 to 1.32 V.
   * - VDDD
     - supply
     - Calibration logic and its buffers. It is the same supply as VDD at the chip level and is
       split only so that the testbenches can meter the analog current.
   * - INP, INN
     - input
     - Coil, differential. Each pin is AC coupled inside and held at VCM through 11 Mohm, so a
       floating coil has a DC level.
   * - EN
     - input
     - Enable, active high. Low is power-down and holds the logic in reset. Each rise starts a
       new search.
   * - CLK
     - input
     - 32.768 kHz clock from the chip.
   * - CAL_BYPASS
     - input
     - Test only. High holds the trim at mid-scale and skips the search (uncalibrated
       threshold). Tie low in use.
   * - DATA
     - output
     - Comparator output, CMOS. Valid while READY is high; it may move during calibration.
   * - READY
     - output
     - High once the receiver is calibrated and the threshold step is applied.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - Supply VDD, VDDD (V)
     - 1.08
     - 1.2
     - 1.32
   * - Temperature (C)
     - −40
     - 27
     - 105
   * - Clock CLK (kHz)
     -
     - 32.768
     -
   * - Carrier (kHz)
     -
     - 125
     -
   * - Data rate, Manchester (kbit/s)
     -
     - 4
     -
   * - Carrier at the pins, peak (mV)
     -
     - 1
     - see Input range
   * - Coil quality factor, tuned off-core
     -
     - 20
     -

The electrical characteristics are taken at three corners. The typical corner (tt) is typical
process at 1.2 V and 27 C. The slow corner is ss at 1.08 V and −40 C with worst-case resistors and
capacitors (wcs), and the fast corner is ff at 1.32 V and 105 C with best-case ones (bcs). The
crossings of these ranges that once failed are held as their own rows, listed below.

Electrical characteristics
--------------------------

Each figure says where it comes from. The receiver's testbenches simulate every block as its
schematic except the multiplier core, whose netlist is extracted from its layout ("schematic,
multiplier extracted"). The drawn multiplier's own rows are "extracted", and figures of the
Python model say "model". Typ is the run at the typical corner, and min and max span every corner
and mismatch sample of the parameter. A figure taken at one corner only stands under the side
that its limit bounds. Status is the sign-off's verdict on the row. A row that failed at one of
its corners has no value in the sign-off's record, and reads "open" with the figures that its
testbench printed at the other corners.

.. include:: datasheet_tables.rst
   :start-after: .. begin receiver
   :end-before: .. end receiver

The trim codes found by the search are |codes_corners| without mismatch, and |codes_samples|
over the |samples| mismatch samples at tt that ran to their end, so the search keeps at least 24
codes of the 0 to 63 range in reserve at either end. The code the search finds lies between 0 and
1 step (2 units) above the nulled level; the threshold step's half-step of 1 unit centres this
residue at ±1 unit, about 12% of the 8-unit threshold step.
On a supply ramp with EN high, the time to READY is counted from the moment VDD comes within 1%
of 1.08 V, when the receiver counts as enabled.

The active current is limited at tt alone and printed at every corner. Its spread is that of the
bias: every current is a copy of the core's I_B, which follows n·U_T·ln 8/R_B. From −40 to 105 C
U_T rises 1.62 times and an rhigh resistor, at −2300 ppm/K by the kit's resistor models, falls to
0.72 of its cold value, so at one process and supply I_B rises about 2.3 times. The
resistors' corner moves it further: rhigh's sheet resistance is 1700 ohm/sq at wcs (slow) and
1020 at bcs (fast) against 1360 typical, so the slow and fast corners lie about a factor of four
apart in I_B, and the active current with it. ``I_B·R_B/(U_T·ln 8)`` in Design figures shows that
the core holds this law at each corner.

Crossings of the ranges
~~~~~~~~~~~~~~~~~~~~~~~

These runs combine process, supply, temperature and passives in ways the three corners do not,
at the points where the first schematic failed.

.. include:: datasheet_tables.rst
   :start-after: .. begin crossings
   :end-before: .. end crossings

Design figures
~~~~~~~~~~~~~~

The following figures have no limit. They show that the design works as intended across the
corners: the gain is set by resistor ratios, the bias core follows n·U_T·ln 8, and the pairs and
the multiplier core stay in weak inversion. The names in parentheses are figures that a testbench
prints beside its rows. The multiplier's tail current I_T, the squarer's conversion, the trim
code step (two units), the threshold step and the low-pass −3 dB frequency come from the block
runs of the ``model`` testbench, which hold the whole receiver, with its own bias cell, in its
receiving state at code 31 in the same run; the −3 dB frequency is that of the two real poles
those runs fit. The ``squarer`` testbench drives the multiplier, the trim DAC and the low-pass from
a bias fixture of its own, whose I_T is smaller than the receiver's, and gives only the trim
transfer plot below.

.. include:: datasheet_tables.rst
   :start-after: .. begin design
   :end-before: .. end design

Drawn multiplier
~~~~~~~~~~~~~~~~

The multiplier core also has a configuration of its own, which checks its layout and simulates
the extracted cell alone.

.. include:: datasheet_tables.rst
   :start-after: .. begin multiplier
   :end-before: .. end multiplier

Model and logic
~~~~~~~~~~~~~~~

.. include:: datasheet_tables.rst
   :start-after: .. begin model
   :end-before: .. end model

Further rows
~~~~~~~~~~~~

Rows of the configuration that none of the tables above names are listed here under their own
description.

.. include:: datasheet_tables.rst
   :start-after: .. begin further
   :end-before: .. end further

Calibration timing
------------------

The calibration logic counts cycles of CLK (30.5 us). Its reset is EN and BIAS_OK, released
through a two-flop synchroniser, so that a supply ramp with EN tied high starts a search too.
While in reset every output is low. Counting the rising edges of CLK from the moment both EN and
BIAS_OK are high, the sequence is:

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - CLK edge
     - Event
   * - 1, 2
     - The reset synchroniser releases the reset. Every output is still low.
   * - 3
     - CAL rises, the couplers short their outputs and the trim is set to mid-scale (100000).
       The 2-cycle wait begins.
   * - 4
     - The wait ends and the search tries bit 5. Its trial code is mid-scale itself.
   * - 6, 7
     - The first synchroniser flop samples CMP at edge 6. At edge 7 the search register takes the
       decision on bit 5 and applies the trial of bit 4.
   * - 11, 15
     - Decisions on bits 4 and 3, each with the next trial. These two trials move the code by 16
       and 8 codes and take 4 cycles each, so that the low-pass has settled at −40 C: trial at
       their first edge, CMP sampled at their fourth, decision at their fifth.
   * - 18, 21
     - Decisions on bits 2 and 1, each with the next trial, 3 cycles each: trial at the first
       edge, CMP sampled at the third, decision at the fourth.
   * - 24
     - Decision on bit 0. THR_EN rises and switches in the threshold step, and CAL falls.
   * - 27
     - After 3 settling cycles READY and HYST_EN rise.

READY therefore comes on the 27th edge of CLK after EN and BIAS_OK are both high, which is 26 to
27 clock periods (793 to 824 us) after BIAS_OK rises, depending on the clock's phase. The bias
start-up and BIAS_OK's settling delay come on top of this. The ``ready`` testbench measures the
whole time from enable to READY:

.. include:: datasheet_tables.rst
   :start-after: .. begin ready
   :end-before: .. end ready

In the EN-pulse case EN drops for one clock cycle in mid-search, and the time is counted from its
last rise. Because READY lands on an edge of CLK, this figure moves between corners in whole clock
periods: the bias brings BIAS_OK back before or after the first clock edge that follows EN, and
READY comes 27 edges later. The 500 us supply ramp reads less than the others because BIAS_OK
rises before VDD comes within 1% of 1.08 V, where the count starts.

DATA as a host sees it
----------------------

DATA follows the carrier's envelope after a delay that differs between its edges: a rise waits
for the filtered squarer output to climb through the threshold, a fall for the tank to ring down
and the filter to fall back through the threshold less the hysteresis. A high pulse of DATA is
therefore as long as its half-bits plus the fall delay less the rise delay, and a low pulse the
other way round. The decode rows sample DATA at 0.9 of each half-bit on the transmitter's own
timing, which a host does not have, so they pass with pulses far from the half-bit.

The ``decode`` testbench's script matches each transition of the envelope with the first DATA
edge of its direction that follows it before the envelope's next transition, and prints from
the matched pairs:

- the rise and fall delays, least and worst, and their spread, the worst difference between a
  rise and a fall delay;
- the widths of DATA's pulses for one half-bit (125 us) and for two, on (high) and off (low);
- missing edges, the transitions up to the last sampling instant that no DATA edge answers, a
  row at every corner and at the crossings of the extra-edge rows;
- extra edges, the DATA edges from READY to the end of the run that answer no transition;
- the bit errors of a host's edge-timing decoder: synchronised on DATA's first rise after READY,
  it classes every pulse as one or two half-bits within ±25% (94 to 156 us, 188 to 312 us), and
  any other width ends its decode, so that the bits from there on count as errors.

The delays, the widths and the host's decode are printed rows (the host's decode with the goal of
no error): the slice that equalises the two delays is not built. Each line of the table names its
run; every run is of the schematic with the extracted multiplier. Where names the corner, the
carrier's peak amplitude at the pins and any supply or temperature that differs from the corner's.
A width reads "none" where no pulse of its kind lay between matched edges.

.. include:: datasheet_tables.rst
   :start-after: .. begin edges
   :end-before: .. end edges

Input range
-----------

Each off half-bit after the carrier ends late by τ·ln(A/A_th), where τ = 51 us is the envelope
time constant of the Q = 20 tank, A the carrier's amplitude and A_th the threshold. A strong
carrier therefore swallows the off half-bits. ``make overload`` decodes the 8-bit pattern at 2 to
100 mV peak at the three corners, outside CI. On the version that lands (the Schmitt-trigger
comparator, the followers on VCM_FOLLOWER, the extracted multiplier and no half-step), it gave
these bit errors:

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

The largest amplitude of 1, 2, 3, 10, 30 and 100 mV peak that decodes without error is thus 2 mV
at tt, 1 mV at slow (the decode row) and 3 mV at fast. The 10 mV case at tt is a row of the
specification and is not met (bit errors at 10 mV peak, above). A slice level that follows the
signal would remove the limit and is not built. These figures come from the ``make overload``
record in Crossings of the specification's ranges, section Input range, and not from the run
named above.

Power-down
----------

With EN low every branch is cut by a small series device of its own, the start-up is off, VCM
rests at VSS, DATA is low and the logic is held in reset. The ``powerdown`` testbench runs the
whole receiver at the fast corner and 105 C with VDDD equal to VDD and 0.1 V above and below it.
The analog row takes the worst of the three.

.. include:: datasheet_tables.rst
   :start-after: .. begin powerdown
   :end-before: .. end powerdown

The current on VDDD is that of the kit's buffers between the logic and the analog blocks. The
logic's own leakage is taken from the standard-cell library by the logic's flow script (123 nW by
the 125 C slow Liberty); the routed logic simulated as transistors at ff, 1.32 V, 105 C draws
2.92 uW, about 2.2 uA, in power-down (flow bench), which a supply switch for the logic, not built,
would remove.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in transient, so the receiver's
noise is an estimate. The Python model takes the input-referred noise from a ``.noise`` analysis
of the preamplifier and adds it to long burst records. The table lists the noise figures that the
model's testbenches print, and reads "not run" until they exist.

.. include:: datasheet_tables.rst
   :start-after: .. begin noise
   :end-before: .. end noise

Typical curves
--------------

.. figure:: threshold_temperature.png
   :width: 800

   Input threshold at the three corners, plotted against each corner's temperature (the corners
   also differ in process and supply), with the |samples| mismatch samples at tt and the
   threshold before calibration. The model's threshold is added when the run holds it.
   Schematic, multiplier extracted; |run|.

.. figure:: squarer_law.png
   :width: 800

   Filtered squarer output against the square of the carrier's amplitude at the pins, from the
   ``threshold`` testbench with the trim frozen. The dots are whole carrier periods of its slow
   amplitude ramp, the circles its two held amplitudes with the line through them, and the dotted
   lines the level at which DATA first rose. Schematic, multiplier extracted; |run|.

.. figure:: burst.png
   :width: 800

   Calibration and the 1 mV burst at tt: the carrier at the pins, the filtered squarer output,
   DATA and READY. During the search the couplers are shorted and the filtered output steps with
   each trial code. The pattern is 10110010, a one sent as carrier on then off. Schematic,
   multiplier extracted; |run|.

.. figure:: trim_transfer.png
   :width: 800

   Filtered output at the comparator input against the trim code, threshold step off, from the
   ``squarer`` testbench (bias fixture, multiplier extracted, trim DAC and low-pass schematic).
   Without mismatch the output crosses zero between codes 31 and 32. From the |run|.

Layout
------

.. figure:: multiplier_layout.png
   :width: 800

   The drawn multiplier core.

The four core NMOS are forty single fingers in one row, ordered so that all four share one
centroid, with a dummy at each end. The eight adder halves and the two loads are rhigh bars in
three columns above the row, each pair point-symmetric about the array's centre, with dummy bars
at the ends of every column. A substrate tie ring on VSS surrounds the cell.

.. include:: datasheet_tables.rst
   :start-after: .. begin layout
   :end-before: .. end layout

Known limitations
-----------------

The following items are open in the run named above.

- A carrier above about 2 mV peak at tt loses bits, as described under Input range.
- In mismatch at slow (ss, 1.08 V, −40 C) the 1 mV burst loses bits in 3 of 5 samples (2 to 5
  bit errors): the calibrated threshold is low there and DATA falls after each carrier later than
  the decode's sampling instant. The threshold's spread in mismatch at slow is also wider than at
  tt and fast.
- Some runs stop in ngspice with a time step too small, from a NaN in the solution: in the run
  named above the bias start-up, the comparator bench at tt and 2 of the 20 mismatch samples of
  the threshold at tt give no value.
- DATA's rise and fall delays differ, so its pulses are far from the half-bit, and a host that
  decodes from DATA's edges alone within ±25% loses bits (DATA as a host sees it).
- ff at 1.32 V and 105 C with wcs passives cannot be a row, because a row can only change the
  testbench's parameters and not the passives' corner. ``make crossings`` runs it instead, and
  records BIAS_OK 28 us after EN, READY at 768 us and no bit error (Crossings of the
  specification's ranges).
- The receiver's simulations take more CPU time than two cores can run within CI's time.
