Design failures
===============

Each failure met while the schematic was brought up, with its cause and fix. Figures are from
the schematic, on the bench named.

Weak-inversion mirror units could not be biased at the fast corner
------------------------------------------------------------------
The first bias plan distributed the gate voltage of a 40u/2u NMOS unit in weak inversion. The
kit's sg13_lv_nmos has almost no threshold at ff and 105 C: that unit passes 0.8 uA at
V_GS = 0, and as a diode at 250 nA it sits at V_GS = V_DS = 13 mV (94 mV at tt), far below
saturation, so every copy at a normal drain voltage carried 1.2 (tt) to 3 times (fast) its
reference. The squarer's tail reached 4.8 uA at fast with its core in triode (``squarer`` bench),
and the preamplifier drew 17 uA (``gain`` bench). Fix: the mirror units are long narrow devices in
moderate inversion (2u/10u, V_GS of 0.19 V at fast, 0.26 V at tt, 0.33 V at slow); only the
devices whose gm/I matters stay in weak inversion.

Stage gain below the resistor-ratio value
-----------------------------------------
With 90u/0.5u pairs and 186 kohm loads a stage gave 5.78 in the chain instead of 7.0
(``gain`` bench, tt). The pair's own output resistance in weak inversion is only about 1 Mohm,
because drain-induced barrier lowering limits its intrinsic gain to about 33. Fix: L = 1 um, and
R_L sized against R_L in parallel with r_o.

Couplers lost 11 to 12% each
----------------------------
The pair's Miller input capacitance (37 fF times about 6.8) and the rhigh body capacitance to the
substrate, about 15 fF per Mohm at each end, loaded each coupler (``gain`` bench, tt). Fix:
37 fF cross-coupled neutralisation capacitors across each pair and a 6 pF input coupling
capacitor; the remaining loss of 6 to 7% is taken into R_L.

Resistor lengths from the symbol's formula read about 9% low
------------------------------------------------------------
R_M first measured 504 kohm against 460 kohm, and the preamplifier loads likewise. The kit's
model gives about 3238 ohm per um at w = 0.5 um and tt, about 9% more than the xschem symbol's
formula. Fix: lengths are sized from the simulated value.

Core output resistance loads the squarer's load resistors
---------------------------------------------------------
With L = 4 um each multiplier core device has an output resistance of about 1.3 Mohm, so the
effective load is 346 kohm instead of 460 kohm and the squarer gain is about 25% low
(``squarer`` bench, tt). The trim DAC sees the same impedance, so the threshold counted in trim
units still tracks.

EN switch leakage in the trim DAC
---------------------------------
A 4u/0.5u enable switch leaked 2.2 nA at tt. Fix: 0.5u/2u and 1u/1u switches.

The calibration ran twice as fast in the whole chain
----------------------------------------------------
In the first whole-chain run READY came 10 clock cycles after the reset release instead of 22
(``decode`` bench, tt). The bridge into the logic had two switching levels, and while the clock
crossed the band between them the logic saw an unknown state, so each 0 to 1 transition gave a
rising edge from 0 to unknown and another from unknown to 1. Fix: one switching level at VDD/2.

Bias resistor with bends
------------------------
The rhigh ``l`` parameter is the length of one segment, so two bends tripled R_B and I_B came
out at 98 nA (``bias_startup`` bench, tt). Fix: R_B is three segments of 26.8 um (l = 26.8u with
b = 2), sized from the simulated current.

Drain-induced barrier lowering in the K = 8 device
--------------------------------------------------
With the degenerated device at a V_DS of 0.74 V against the diode's 0.09 V, I_B·R_B/(U_T·ln 8)
came out at 1.54 (``bias_startup`` bench, tt). Fix: a cascode in the same isolated well, which
gave 1.33. On the substrate the cascode left the device in triode and the current fell to 67 nA.

BIAS_OK from a ratio of two copies
----------------------------------
Comparing two copies of the core current tripped at VDD = 0.15 V on a supply ramp, because all
currents collapse together. Fix: an absolute headroom current (VDD − V_SG − V_GS)/R_H compared
with a copy of I_B. A 25 us delay then keeps BIAS_OK low through the start-up kick's overshoot.

Start-up latch read "running" with the core dead
------------------------------------------------
On a slow-corner supply ramp the detector's drain-to-well capacitance pulled the latch node up
with VDD. Fix: 200 fF from the latch node to VSS and 50 fF from its complement to VDD.

Trim DAC reference at the fast corner
-------------------------------------
A thin-oxide NMOS diode at the 0.7 nA unit current sits at a V_GS of 5 to 40 mV at ff and
105 C, far below saturation, and its copies at 0.9 V carried 1.6 times the unit
(``squarer`` bench). Narrow long thin-oxide stacks lost 17 to 25% of the unit to gate leakage.

Mirror copies short at the slow corner
--------------------------------------
With VCM at 0.40 V the stage-1 tail sat at 185 mV against the reference diode's 302 mV, and the
copies carried 6% less than 8·I_B (``gain`` bench, slow). Fix: VCM made as the unit's V_GS plus a
PTAT step (0.43 V at slow), which leaves 4.7%.

NMOS constant-gm core at the fast corner
----------------------------------------
With the NMOS core of the plan, the diode at fast sat at V_GS = 30 mV, below saturation, and
I_B·R_B/(U_T·ln 8) read 1.76 (``bias_startup`` bench, fast). Fix: a PMOS weak-inversion core
(V_SG of 0.15 V at fast) whose degenerated device has its n-well on its own source, which gives
the same n·U_T·ln K law without an isolated p-well; the ratio is 1.17 to 1.31 over the corners.

Bias deadlock at the slow corner
--------------------------------
VCM came from a PBIAS copy while the cascodes of the core's copies needed VCM, so the PBIAS
branch stayed dead on a slow-corner ramp. Fix: VCM is fed from a copy of the core PMOS gate,
which the start-up kick raises.

Bias power-down leakage at the fast corner
------------------------------------------
The bias cell drew 26.5 nA with EN low at ff and 105 C: an off thin-oxide NMOS leaks 3 to 10 nA
there whatever its width, gates at 1.32 V tunnel about 7 nA/um², and the drain junction of the
wide VCM copy leaked. Fix: drain-side PMOS switches, stacked long NMOS where the node is high when
off, small-gate pull-downs and a drain-side switch on the VCM copy, giving 12.2 nA.

Comparator stopped at its trip
------------------------------
ngspice gave up with "timestep too small" at the comparator's trip, with drain-side NMOS enable
switches and a floating node in the hysteresis source while hysteresis is off. Fix: source-side
enable switches, and the hysteresis source tied to VDD with its switch on the drain side.

Trim DAC steering
-----------------
An NMOS steering switch into OUTN with its bulk on VSS sat at V_S = 0.95 V and starved the
16 group (6.6 of 11.9 nA at tt, ``squarer`` bench). Fix: the switches sit in an isolated p-well
tied to OUTN. With all-PMOS steering and seven inverters, the off thin-oxide NMOS of the inverters
leaked 9.7 nA with EN low at fast. Fix: the bits drove complementary switches directly, so only the
EN inverter was left (1.7 nA with EN low at fast). That version starved at the slow corner in the
whole chain, and the cell now has six bit inverters again (see the trim DAC starved at the slow
corner, below).

Trim DAC as PMOS sources
------------------------
Thin-oxide NMOS sinks cannot be made at the 0.7 nA unit at fast (see the trim DAC reference
above), so the units are PMOS sources from a 13-unit PMOS diode fed with I_B/24 by a series stack
of 24 NMOS units; injecting a unit into OUTN moves the output difference as sinking it at OUTP
would. I_T/u lies within −2.5% and +5.6% of 1400 over the corners.

Operating point of the whole chain
----------------------------------
The whole-chain operating point with EN low did not converge (trouble at the trim DAC's isolated
well). Fix: every whole-chain deck starts from zero with a 10 us supply ramp and ``uic``, as a
real power-up does, so no operating point hides a latch state.

Trim DAC starved at the slow corner in the whole chain
------------------------------------------------------
In the whole chain at slow, the multiplier outputs sit at 0.89 V on a 1.08 V supply (I_B is
127 nA there), so the NMOS switches that steer the units into OUTN had only 0.19 V of V_GS. The
16 group hardly conducted, the search nulled a false offset (code 26), the calibrated threshold
fell to nearly zero and DATA stayed high for about 195 us after each carrier-off: five bit errors
(``decode`` bench, slow). The squarer bench had not shown it, because its bias fixture gave
194 nA and lower outputs. Fix: PMOS switches into OUTN driven by the complements of the bits, made
by six minimum inverters in the cell; the isolated wells are no longer needed. The decode bench
then reads no error at slow with the code at 14.

Short resistor segments made the extracted core slow
----------------------------------------------------
With each adder half drawn as 16 straight segments of 19.2 um (and each load as 8), so that a row
of vertical bars spanned the core, the extracted multiplier took 137 s at tt in the
``multiplier`` bench against 9 s for the same schematic. Each of the 145 nodes inside the chains
carries a few aF of extracted capacitance beside a 60 kohm segment, a time constant far below
the time step. Fix: four segments per adder half and two per load, drawn as horizontal bars in
three columns over the core row (14 s at tt, 15,000 um² for the cell).

Squarer bench lost its device probes on the extracted core
----------------------------------------------------------
The ``squarer`` bench read the core's operating point as ``@n.xmul.xm1``, a device that the
extracted core does not have: its core devices are fingers with numbered names, so the run
stopped with "no such device". Fix: the bench copies the terminal voltages of M1 and M3 (and of
M1 in the weak-inversion replica) onto probe devices of the same size through unity voltage
sources, which load nothing.

DATA chattered at each slow crossing
------------------------------------
At typical the decode deck counted 18 DATA edges for 12 envelope transitions, and 162 at the
fast corner, in bursts a few nanoseconds apart (``decode`` bench). The filtered signal crosses
the trip point at 0.03 to 0.09 mV/us, so O2 crept through the output NOR's switching level and
CMP sat near 0.6 V, the DATA buffer's threshold, for microseconds. The hysteresis current of
about 2 nA moves O1 too slowly to pull it through, while the gate-drain charge of the steering
switches reaches O1 and D1 at once and with the opposite sign, so the loop through OUT, OUTB and
O1 rang at about 20 MHz and CMP crossed the buffer's threshold several times. A probe of the
chain at typical showed the filter outputs steady within 10 uV and the supply within 0.1 mV
through the burst, which rules out kickback onto the filter and supply bounce. Fix: a Schmitt
trigger between O2 and OUT, with O2 pulled high when off, so OUT snaps rail to rail and the
steering switches' charge stays well inside its window. With only wire loads on its nodes the
trigger snapped in picoseconds, and ngspice stopped with "timestep too small" in 10 of 27
comparator-bench runs over the crossings (against 4 of 27 for the NOR output). 100 fF on O2, on
the trigger's nodes and on OUTB, and 50 fF on HY, slow the snap to about 10 ns and leave 3 of 27.

Multiplier core in triode at 1.08 V and 105 C
---------------------------------------------
The followers sat on VCM, whose PTAT step grows to about 0.5 V at 105 C, and the load drop
I_T·R_M/2 grows to 0.32 V there, so the core's drain-source voltage fell to 17 to 48 mV at
1.08 V and 105 C at every process (ff: gates 0.79 V, sources 0.71 V, outputs 0.76 V). The filtered
signal fell from 7.1 to 1.3 mV and DATA stayed low (``decode``, ff, 1.08 V, 105 C), and at ss the
search ended at code 5. Fix: the last coupler holds the followers at VCM_FOLLOWER, the pair's
V_GS plus a third of the step, tapped from the VCM resistor. The core then keeps 0.28 to 0.35 V
of V_DS at 1.08 V and 105 C and the tail 0.41 to 0.47 V, and at −40 C the core keeps 0.40 V.

Bias start-up and BIAS_OK after a supply dip
---------------------------------------------
The start-up latch is set only: once RUN has risen, the hold that could pull it down is switched
off. With EN high and VDD dipping to 0.6 V for 100 us, the bias cell alone left the core dead at
the slow corner (3.6 nA instead of 127 nA) with BIAS_OK high, and the headroom replica read good
headroom at 0.6 V, because its need falls with the sagging core current.

We built and ran a live start-up on a branch of its own: a weak PMOS of 45 to 60 nA against an
NMOS unit copy of the core, through a cascode at VCM, held the kick on while the core loop carried
less than about a fifth of I_B; the settling delay was reset by the kick, by a lack of headroom
and when off; and the replica became a follower with its PBIAS source at I_B/5. Merged with the
rest of the receiver it did not hold: ngspice stopped with a time step too small at the slow
corner in the ``ready``, ``brownout`` and ``ramp_threshold`` benches, with weakly driven nodes
(ENB, QH, the gates after DEAD) crossing their thresholds on picoamperes, and on a 5 ms ramp
BIAS_OK rose at 0.53 to 0.67 V while PBIAS carried no current. The receiver keeps the set-only
start-up with the delay fix below. In the whole chain the dip does pull BIAS_OK low (the logic
resets and READY drops), and the ``brownout`` bench reads READY again 702 to 733 us after the
supply's return with the 4-bit burst decoded at tt, slow and fast (clean-clone run, schematic
with the extracted multiplier). What is still open is the slow ramp at the slow corner, where
BIAS_OK rises only at 0.94 V.

No BIAS_OK at ff, 1.32 V, 105 C with wcs resistors
---------------------------------------------------
The settling delay charged 0.5 pF with I_B/16, 20 nA with wcs resistors, against the leakage of
the 0.5u/0.5u reset NMOS at 105 C; DLY stalled below the trip of the DLY inverter (a 0.5u/0.5u
PMOS against two 0.15u/10u NMOS), which needed DLY within a few hundred millivolts of VDD. BIAS_OK
never rose, no search ran and the couplers stayed shorted. With bcs resistors I_B/16 is 33 nA and
DLY reached the trip. Fix: the delay is reset through a stack of two 0.15u/1u NMOS, and the
inverter switches near mid-supply (0.15u/2u PMOS, two 0.15u/4u NMOS). BIAS_OK now rises 28 us
after EN at that crossing and 17.6, 35.8 and 12.4 us after EN at tt, slow and fast
(``bias_startup`` bench, schematic).

Half-step nulled by the search
------------------------------
The trim DAC's half-step unit was on during the search, so the search nulled it with the offset
and the residue stayed one-sided. Switched on with THR_EN after the search, it raised the threshold
by one unit, and at ff, 1.08 V, 105 C, where the gain at the gates is lowest (22.7), the decode
deck then missed 4 bits (clean-clone run). Fix: the half-step is dropped, and the residue of the
search is one-sided, 0 to 1 step (2 units), as stated in the README.

Time reversal in the co-simulated logic
---------------------------------------
Holding the logic's outputs low with EN through gates after the registers made output events
whenever EN and the clock sat at the bridges' switching level, with VDD at 0.6 V in a dip or
during the first 10 us ramp, and ngspice stopped with a time reversal in the Icarus shim. Fix:
the outputs are registers whose reset value is low; CAL and the mid-scale code are set on the
first clock edge after the reset is released. The outputs still fall asynchronously when a short BIAS_OK
pulse ends at low supply.

Time step too small in the search
---------------------------------
With a 1 us maximum time step the threshold deck stopped with "timestep too small" during the
search in 6 of its 23 runs of a clean-clone run (3 of 23 in the run before), at 0.32 to 0.69 ms,
while the decode deck at 0.2 us never did. Restoring ngspice's truncation tolerance for XSPICE
devices (xtrtol) and adding a 1 Tohm shunt with 100 iterations a time point each cured some cases
and caused others. Fix: every whole-chain deck keeps a maximum step of 0.5 us or less, and the
threshold decks 0.2 us; the next clean-clone run had no stop in 63 runs.

Hold repair of the calibration logic stopped at the clock tree
--------------------------------------------------------------
The first constraints of the logic's flow put a 1 ns clock uncertainty on setup and hold alike.
Every register-to-register path then missed hold by up to 0.87 ns, and the flow's repair after
the clock tree inserted 102 buffers and stopped at its buffer limit (RSZ-0060). The uncertainty
stands for the jitter of the 32.768 kHz clock, which moves both edges of a hold check together,
so it belongs to setup alone. Fix: the uncertainty applies to setup only; the flow's own repair,
with a hold margin of 0.1 ns, then leaves a worst hold slack of 0.125 ns at the fast corner.

Time step too small at the Schmitt trigger's snap
--------------------------------------------------
To bring the CPU time of CI down we ran the threshold deck's 20 mismatch samples at tt with the
truncation tolerance that XSPICE lowers to 1 set back to 7 (``xtrtol=7``), which takes a third less
CPU time a run (75 s against 114 s at slow, figures within 1.4%). One sample in 20 stopped with
"timestep too small" (2.5e-19 s, cause unrecorded). So did one in 20 with ``xtrtol=5`` and one in 20
with trapezoidal integration. In each case we reran the stopped sample by hand, and the comparator's
Schmitt trigger was at its snap (O2 rising, XN and OUT falling). Raising the Newton limit to 40
iterations did not help. A load on the node between the logic's CMP input cell and the bridge (3 to
100 fF) cured the first two cases. With the routed logic's own load there (2.3 fF, flow extraction),
a third sample stopped at the same snap, so the load does not cure it. The decks keep ngspice's
XSPICE tolerance. The CPU total stays above its budget (see the README).

With the bench clock made a sine that enters the logic's bridge directly (README, run time), the
``ramp_threshold`` deck at fast stopped in the same way at 3.125 ms, again at the snap during the
search. We reran the stopped run by hand. A 100 ns delay between the bridges and the logic did not
help, and 100 Newton iterations a time point took exactly as many iterations as before. A 10 pA
current tolerance (``abstol``) let that run pass but stopped the ``bias_startup`` deck at slow
(trouble at the bias cell's ENB node on the supply ramp). A 1 Tohm shunt from every node to ground
(``rshunt=1e12``) passed both, but one of the threshold deck's 20 mismatch samples then stopped at
a snap at 154 us, in the search. In that run the stop went away when either the Schmitt trigger's
feedback devices or the hysteresis steering switches were taken out, and also when the hysteresis
current was left on. With the hysteresis off the steering switches still toggled with OUT and moved
the floating node HY, 52 fF, between the first stage's outputs at every snap. Fix: both switches are
held off while the hysteresis is off (their gates are NANDs of OUT or OUTB with the hysteresis
enable), so nothing is switched into the first stage during the search, and every deck of the
receiver also runs with the 1 Tohm shunt. The shunt stands for a leakage of 1 pA a volt at each
node, far below the junction leakage of the kit's devices. Both stopped runs then passed, and so
did the threshold deck's 23 runs, the slow-ramp deck's 7 and the decode deck's 7. With the logic's
supply switch merged (below), the ``ready`` bench at slow and fast and the ``brownout`` bench at slow
stopped again at a snap during the search, at 0.5 us of maximum step, and so did 3 of the 7
slow-ramp runs of a clean-clone run. With ngspice's debug output the stopped run shows NaN in the
solution (``node vdd_pin is nan``) from the first failed step on, so once a Newton iterate has gone
to NaN no shorter step recovers it; the kit's PSP devices have no voltage limiting. Every single
change we tried let one stopped run pass (no feedback devices, no DATA buffer, no CMP input cell,
trapezoidal integration, a 0.2 us step, a resistor for the header, an ideal capacitor for its
cap_cmim, no clamps), while a 0.1 fF shunt on every node (``cshunt``) stopped it earlier. Without
the switch the ``ready`` and ``brownout`` decks passed at all three corners at 0.5 us, but in the
next clean-clone run ``quiet`` at slow stopped at 628 us, at the first search's snap, the point
where ``brownout`` at slow had stopped before. With the sine clock the step grows to its maximum
between snaps, where the pulse clock's edges had cut it short every 15 us, so a snap is now entered
with 0.5 us steps. Fix: every whole-chain deck keeps a maximum step of 0.2 us, with which the
threshold, decode and uncalibrated decks had not stopped in 99 runs of three clean-clone runs. The
stop is not understood, and any change near the comparator may bring it back.

Supply switch for the logic, built and not kept
------------------------------------------------
The routed logic draws about 2.0 uA in power-down at ff, 1.32 V and 105 C on transistors. We built
a supply switch in the top cell: a 4u/0.3u PMOS header from VDDD to the logic's rail, its gate
from a kit inverter on VDDD, nine minimum NMOS clamps that hold the logic's outputs at ground with
EN low, and 8.4 pF of cap_cmim on the switched rail. The routed logic takes up to 1.2 pC at each
clock edge, much of it in a spike of 4 to 6 mA about 0.1 ns wide, so a header alone let the rail
fall 0.9 V at ff, and one wide enough for the spike would leak about 350 nA; the capacitor carries
the edge. Behind the switch the routed logic drew 10.5 nW at ff, 1.32 V, 105 C (8.0 nA) and the
analog power-down stayed at 165 nA with VDDD at and 0.1 V about VDD (a helper's runs, schematic).
The rail's dip, 97 mV at ff, was only estimated by replaying the routed netlist's current, because
every deck with the routed netlist behind the header stopped with a time step too small. With the
switch in the top cell the whole chain's decks stopped at the comparator's snap in 6 of 13 runs at
a 0.5 us maximum step (above); a 0.2 us step everywhere would have cost about 10 CPU-minutes of CI
more than its budget. The switch is not kept, and the logic's power-down at 105 C stands in the
pending list.

A single 240 um long device in place of the trim DAC's stack of 24 bias units would save 23
devices a run. It made the trim step 2.2 times larger at tt (``squarer`` bench), because a stack
has the halo implants of 24 channel ends and a long device those of two, so the unit would no
longer track the bias current. The stack stays.

Operating points of the model's block decks in the wrong state
--------------------------------------------------------------
The model's block deck first took every figure from operating points. At ss and −40 C the first
one settled with the bias start-up's kick on (I_B 223 nA, BIAS_OK low), and at ff and 105 C an
operating point after a change of the trim controls settled in a state whose gain from the pins
to the gates was 23.1 against 27.2 in the transient, so the model's threshold read 0.801 mV
against the transistors' 0.666 mV (20.2% apart, ``model`` bench). A node set on the start-up
latch cured ss and broke tt, where the core then settled dead or kicking. Fix: a 600 us
power-up transient from zero brings the bias up as in the chain and steps the trim codes and the
threshold step, whose filter levels the model takes from it, and its last node voltages seed the
one operating point and the AC and noise analyses. The bench also fails when the AC gain and the
transient's gain differ by more than 5%, or when the BIAS_OK of the power-up is low.

Trim DAC gate line starved on a slow supply ramp
------------------------------------------------
On a 5 ms supply ramp with EN high at the slow corner, BIAS_OK rose at 0.938 V and the search ended
at code 7 where a supply step gives 14, so DATA was high before the measuring ramp and no threshold
was taken (``ramp_threshold`` bench). We probed a copy of that run: three clock cycles into the
bit-3 trial (code 8, VDD near 1.0 V) the filter difference read +0.6 mV against +3.1 mV after a
step to 1.08 V, so the comparator cleared bit 3. The comparator was not the cause: its input pair
keeps 45 to 51 mV of V_DS at 1.0 V and at 1.08 V alike, because the filter outputs and its load
diode both follow VDD. The multiplier's gates, source and tail and the bias currents had settled.
The trim DAC's units had not. Their common gate line PU, about 760 um² of gate, was fed from the
PMOS diode through a 0.3u/5u pass switch gated by the cell's own ENB, whose low level is 0.31 V at
slow (the inverter's NMOS source is raised against leakage). With PU near 0.7 V the switch had
about 0.4 V of V_SG, too little to drain the current that the units' gates couple from the rising
supply. PU lagged the diode by 0.1 to 0.2 V through the ramp, and at the bit-3 trial the units had
0.27 V of V_SG against the diode's 0.32 V, so the DAC step was about five times too small and grew
during the search. After a step to 1.0 V the lag was smaller (PU still 12 mV behind the diode
790 us after the step) and the search ended at code 12. At 1.08 V the switch had enough drive and
PU settled before the first trial.

Fix: the gate line is the diode node, and the pass switch is gone. With EN low, MOFF holds the node
at VDD and the reference stack below it is off, so no branch is added. After steps to 0.95, 0.97
and 1.0 V the filter difference of each trial then lies within 0.1 mV of its value after a step to
1.08 V, and the search ends at code 14 or 15. On the 5 ms ramp it ends at code 14, and the
threshold is 0.411 mV at slow and 0.668 mV at fast (``ramp_threshold`` bench, schematic with the
extracted multiplier). The bias cell and its BIAS_OK are unchanged.

A slice level that follows the signal, built and not kept
---------------------------------------------------------
With a fixed threshold the burst at 10 mV peak gave 5 bit errors at tt (``decode`` bench at
10 mV). After the carrier ends the pin amplitude decays as A·e^(−t/τ) with the tank's τ = 51 us,
and the filtered squarer output S = FILTP − FILTN falls with τ/2 where the squarer is linear and
more slowly at first where it compresses. At 10 mV S starts from about 300 mV against a trip of
about 1 mV, so DATA stayed high through most off half-bits and fell only 10 to 20 us before the
next carrier. We added a peak follower on S that holds a share of the peak as a current into
FILTN, so that DATA falls once S has dropped below the held share. It must pass S at the
small-signal threshold untouched (the burst at 1 mV raises S by about 11 mV at tt and at slow,
by the threshold bench's fit), so it has a dead zone well above that, and it is held in reset
until HYST_EN rises, so that the search is untouched. Its hold must decay more slowly than S
falls (τ/2 plus the filter), or DATA rises again inside an off half-bit, and fast enough that the
rising edge after an off half-bit still comes early in the on half-bit. Three attempts, each
sensing S, so the held current closes a loop through the filter's second section:

- Undegenerated sense pair, held current times three into FILTN, dead zone from the pair's
  I_A against a fixed I_0. At 10 mV and tt: 0 bit errors but 2 extra edges and a valid window of
  76 us (294 CPU-s); at 1 mV: 0 errors, 100 us (276 CPU-s). Cause: the pair saturates within
  about 2 n·U_T, so the loop gain was about 4, and the held current rose in a few microseconds
  while FILTN follows it only through its 3 pF. On the first on half-bit the hold ran to its
  largest current and pulled S to −13 mV for 19 us. A peak hold inside a loop must never charge
  beyond what the loop needs, because it cannot give it back.
- Sense pair degenerated by 7.3 Mohm (loop gain about 1), a tail of I_B/8 each side against an
  I_0 of I_B/8 from a PMOS. At 10 mV and tt: 0 errors, 114 us, but at 3 mV 8 bit errors (331 and
  289 CPU-s). Cause: the follower switched on at rest, held FILTN 106 mV above FILTP and swallowed
  the 3 mV burst whole. The NMOS 2u/80u tail carries 55 nA at NBIAS, I_B/4.6 and not I_B/8 (the
  kit's NMOS current does not scale with 1/L, while the PMOS does), and the NMOS mirror of I_A
  gained 1.2 from its drain voltage. Through 7.3 Mohm each nanoampere of error moves the dead
  zone by 10 mV.
- The third design (``slice_follower``, on a branch of its own): the pair's two halves are compared with
  each other at node A, so the tail currents cancel, the dead zone is set by the pair's width
  ratio of 6 (n·U_T·ln 6 at balance), the degeneration is 2 Mohm and the share equals the held
  current. The block alone, with S forced, gives a loop gain of 0.8 at tt, 0.5 at slow and 1.5
  at fast, shares 13 pA at 25 mV, 6.6 nA at 50 mV and 86 nA at 300 mV at tt (12 pA, 0.7 nA and
  49 nA at slow, 0.14 nA, 11 nA and 158 nA at fast), and its held current falls with a time
  constant of about 220 us at tt, 550 us at slow and 85 to 115 us at fast. The burst at 10 mV decoded with 0 errors at tt, slow and fast (valid windows 66.3, 47.5 and
  75.6 us; DATA falls 76 to 79 us after the carrier at tt, 102 to 104 us at slow), and at 1 mV
  the valid windows stay within 1.3 us of the design without the follower.
- On the first schematic of this design the threshold at fast read 0.687 mV against 0.666 mV
  without the follower (``threshold`` bench, both runs side by side). Cause: at rest after HYST_EN
  the charging PMOS (0.5u/1u) leaked about 0.5 nA at ff and 105 C, HOLD sat 11 mV below VDD, and
  the share then leaked 43 pA more into FILTN than its dummy into FILTP, 0.1 mV of S that the
  search, run with the hold in reset, never saw. Fix: a long charging device (0.3u/5u); the
  threshold at fast now reads 0.671 mV. About 8 pA of excess remains at fast, and the
  uncalibrated threshold at fast reads 0.753 mV against 0.729 mV without the follower (both runs
  side by side): DATA's first rise on the ramp comes 2.9 us later, and the bench reads the filter
  output, ripple included, at that instant. With EN low the block leaks 11 nA at fast through its
  NMOS devices, so the analog power-down current is 176 nA.
- With that device at 0.3u/4u the ``decode`` bench at 10 mV and tt stopped with a time step too
  small at 3176.8 us, at the comparator's snap on the burst's last falling edge (the stop recorded
  above under the Schmitt trigger), both in the bench's own deck and in a copy with more nodes
  saved. At 0.3u/3u and 0.3u/5u the same run completes (66.9 and 66.3 us of valid window). It kept
  0.3u/5u, which leaks least.
- At 30 mV the burst still gives 5 bit errors at tt: the squarer stays compressed for most of the
  ring-down, and the held share saturates, so the input range above 10 mV is not covered.

Merged into the receiver, the third design stopped ngspice with a time step too small in 6 of the
67 simulations of a clean-clone run: at EN's rise (20 us) in ``ready`` and ``uncalibrated`` at
slow, at 174 us in ``quiet`` and ``supply`` at tt, and in ``brownout`` at slow and fast, where the
clean-clone run before it, with the logic's supply switch in its place, had stopped in none of those
decks. Its nodes are weakly driven at rest (the
hold node sits within millivolts of VDD through a 0.15u/160u device), the kind of node that the
stops above come back to. The follower is not kept, the row decode_10mv stands in the pending list
with these three attempts, and the input range stays as ``make overload`` gives it.

Trim range short of the offset at the cold corner
-------------------------------------------------
With the 5-bit search the whole chain's mismatch samples at ss, 1.08 V, −40 C gave codes 3 to 25
and thresholds of 0.318 to 0.477 mV, and one decode sample at 1 mV lost 5 bits. The model's block
decks on mismatch samples (``ber`` bench, seeds 1 to 10, schematic with the extracted multiplier)
split the offset at the comparator input into the multiplier with its loads (the level halfway
along the trim range) and the comparator's null: sigma 2.07 and 0.62 mV at tt, 1.79 and 0.61 mV at
slow, 1.71 and 0.35 mV at fast, 2.43, 2.02 and 1.85 mV in all. The offset in volts is no wider
cold; the trim unit is smaller: 0.303 mV at tt, 0.214 mV at slow, 0.410 mV at fast, as the
constant-gm current times the rhigh load goes with n·U_T and the wcs resistors. The DAC's unit
spread (2 to 4%), its threshold step (6.85 to 6.98 units, sigma 0.05 to 0.08) and the
comparator's hysteresis (sigma 0.02 mV) are small beside it. The 0 to 31 range covered 3.9 sigma
at tt, 3.3 at slow and 6.8 at fast (1,000 draws each). Fix: a sixth bit of 32 units, so the range
is 0 to 63 codes; the search keeps its order and the mid-scale code of the wait is its first
trial.

The same samples show where the calibrated threshold's spread at slow comes from: the gain from
the pins to the gates spreads by 9.2% (sigma) at slow against 4.9% at tt, with the stage currents
(4.9 and 5.6% at slow against 3.1 and 3.5%) and the squarer's tail (4.7% against 3.1%), which the
trim does not see. With every residue set to one unit the model's threshold sigma at slow falls
only from 0.045 to 0.042 mV.

Search decisions before the low-pass settled at the cold corner
---------------------------------------------------------------
At slow the low-pass poles are 10.2 and 27.1 kHz (15.6 and 5.9 us), and two clock cycles after a
trial 3.2% of the trial's move is still to come: 0.5 units after a move of 8 codes, 1.0 unit after
16 codes in a 6-bit search. A decision near the null can then fall the wrong way and widen the
residue past its 0 to 2 units. Fix: the trials that move the code by 16 and 8 codes get a fourth
cycle (0.15 and 0.07 units left at slow); the others keep three (0.26 units at most). READY
moves by three clock cycles, to 822.9, 852.3 and 823.7 us at tt, slow and fast (``ready`` bench).

Trim DAC gate line slowed by the 32-unit bit
--------------------------------------------
The sixth bit added 640 um² of gate to the units' line PU, which the reference current slews down
from VDD at each enable. At slow PU then reached its level about 290 us after the power-up
instead of 190 us, so the model's power-up deck read the threshold step at 300 us as 5.42 units
instead of 6.9, and 2 of 10 mismatch samples failed its operating-point check (``ber`` bench,
slow). Fix: the reference stack has 12 bias units instead of 24 and the diode 26 units instead of
13, so the unit stays I_B/312 and twice the current slews the line; PU settles about 150 us after
the power-up at slow, and the threshold step reads 6.99 units.

DATA late after the carrier in mismatch samples at the cold corner
------------------------------------------------------------------
With the 6-bit search, 2 of 5 mismatch samples at ss, 1.08 V, −40 C lost bits at 1 mV (5 and 2
bit errors, 2 extra edges in the first; ``decode`` bench, codes 24 and 28): DATA fell 117 and 109
us after each carrier, past the sample at 0.9 of a half-bit (112.5 us), against 102 us in a
sample that decoded. Those samples have 20 to 30% more filtered signal (12.0 and 12.5 mV at the
comparator input against 9.9 mV), and the level at rest lies only about 0.3 to 0.4 mV below the
falling trip (threshold step 7 units, 1.5 mV, less about 0.7 mV of hysteresis below the null and
the search's residue of 0 to 2 units, up to 0.43 mV). A fourth cycle for every bit gave the same
codes and errors, so the search had settled. Fix: the half-step of the plan, 1 unit more in the
threshold step (8 units), so the residue is centred at ±1 unit; the three samples then decoded
with 0 errors (valid windows 58.8, 79.4 and 68.8 us), and the threshold rises by about 6%.

Threshold above the window at 1.08 V and 105 C
----------------------------------------------
At ff, 1.08 V, 105 C the threshold deck's ramp ended at 0.798 mV at the pins and DATA never rose
on it, so the bench gave no figure. With the ramp taken to 1.0 mV it read 0.802 mV (code 15), and
0.733 mV at ss, 1.08 V, 105 C (``threshold`` bench, schematic with the extracted multiplier). The
gain from the pins to the multiplier gates was 22.5 at ff, 1.08 V against 26.4 at 1.32 V
(``gain`` bench). Cause: VCM sat three R_CM segments above a pair V_GS, about 0.5 V at 105 C, so
each stage's tail kept 0.47 to 0.49 V and its pair only 0.24 to 0.27 V of V_DS at 1.08 V. The pair's
output resistance, set by drain-induced barrier lowering, then took about 7% off each stage. The
same step left the tails at ss, −40 C at 0.245 V against the NBIAS diode's 0.30 V, about 3% short
of 8·I_B, while at 105 C their channel-length modulation gave 6% more than 8·I_B.

Two cuts did not hold. One segment less of the PTAT step (pure resistor) gave the pairs 0.44 V
at ff, 1.08 V, 105 C, but at ss, −40 C the tails fell to 0.156 V, and the gain in the chain fell
11% at slow and 6% at tt (a probe deck of the chain's levels, schematic with the extracted
multiplier). Pairs of 90u/2u gained 3% a stage in the ``gain`` bench, and the couplers lost it
again to the larger gate.

Fix: VCM is now a second pair replica, its source on VCM_FOLLOWER so that its body effect is the
pairs', plus 0.4 of a segment. The tails keep the pair V_GS plus 1.4 segments: 0.27 V at ff,
105 C, 0.31 V at ss, 105 C and 0.34 V at ss, −40 C, close to the NBIAS diode at each corner, and the
pairs get 0.41 to 0.48 V at 1.08 V and 105 C. VCM_FOLLOWER keeps its step, so the followers and
the multiplier move by 12 mV at most: the core's cascodes sit on VCM, and I_B falls by 2%. The tails now carry close to 8·I_B, so the loads are 5% longer
(258 and 513 kohm), which leaves the load drop at ff, 105 C at 0.33 V, below the 0.34 V before.
The threshold reads 0.690 mV at ff, 1.08 V, 105 C and 0.646 mV at ss, 1.08 V, 105 C, and stays
inside the window at tt, slow and fast (``threshold`` bench at each point, schematic with the
extracted multiplier, doc/crossings.rst).

Two more stops at the comparator's snap after the merges
--------------------------------------------------------
With the six-bit trim and the preamplifier's new VCM both in, two runs that had passed on their
branches stopped with a time step too small (2.5e-19 and 6.25e-19 s), each at the Schmitt
trigger's snap (O2 rising, XN falling, OUT starting to fall): the ``decode`` deck at slow at
2.832 ms, at DATA's fall after the seventh carrier, and the model's comparator ramps
(``model_transient``) at fast at 11.5 us. The stops are deterministic for a given netlist, seed
and deck, and we reran both by hand. In the decode run a 0.1 pA current tolerance
(``abstol=1e-13``), a charge tolerance of 1e-16 C, a 0.1 us maximum step, and 200 fF in place of
the trigger's 100 fF each let the run pass, with DATA's fall within 4 us of each other and the
same bits; a larger ``gmin`` did not. The model deck passed with 200 fF on the trigger or with the
0.2 us maximum step of the whole-chain decks in place of its 0.5 us; a 0.1 pA current tolerance
and the 1 Tohm shunt did not help it.

What was kept: the decode deck runs with ``abstol=1e-13``, which is also the scale of its smallest
currents (the trim unit and the hysteresis current are about 1 nA), and took the fewest time points
of the four (36,553); the model's comparator ramps run at the 0.2 us maximum step. The trigger's
capacitors are not changed, since that would move every other deck's numerics as well, and those
runs had passed. This is a deck setting, not a cure: every single change we have tried lets the one
stopped run pass, so a run with another seed may stop at a snap again. A count of stopped runs over
many seeds is not built yet and stands in the pending list.

Four stops in the clean-clone run of the review record: a NaN, not a node
-------------------------------------------------------------------------
The clean-clone ``.ci/run`` of 88c7efb (about 80 whole-chain and block runs) stopped four runs
with a time step too small: the ``bias_startup`` deck at tt at 3.27 ms (case c, the 5 ms supply
ramp with EN high, where RUN rises and KICK falls), the ``comparator`` deck at tt at 1.5895 ms
(the comparator without hysteresis snapping low), and the ``threshold`` deck at tt in mismatch
samples 17 (at 259 us, during the search) and 19 (at 2141 us). ngspice named ENB, ENBC or no
node at all. With ``set ngdebug`` the same runs print "non-convergence, node enb is nan" (enbc,
vdd_pin): a NaN has entered the solution, and ngspice names the first node of the circuit in its
node order that holds it, which is ENB in the comparator deck, ENBC in case c of the start-up deck
and VDD_PIN in the threshold deck. ENB itself is not the cause: a stronger ENB pull-down
(0.15/2 um in place of 0.15/10 um) stopped 2 of 8 comparator runs with a cell capacitor moved by
0.05 to 0.4 fF, against 2 of 8 without it. In the same Newton step the multiplier's rhigh
segments warn that V(i1,c) lies beyond the model's vmax, so the iterate has run far outside the
circuit's range; with ideal resistors in place of rhigh the comparator deck still stopped in
2 of 16 such runs (4 of 16 with rhigh), so the resistor model is not the source either. A
1e-16 F shunt capacitor on every node (``cshunt``) left 1 of 7 stopped runs. The stops are
deterministic for a given netlist, seed and deck: the comparator run stops again at 1.5895 ms,
the threshold run of sample 17 again at 259 us. The device whose evaluation first gives the NaN
is not found yet. What was kept: no deck or circuit change, since each one moves the stops to
other runs; the two locked rows whose runs stopped (threshold in mismatch at tt and the bias
start-up) and the planted fault that needs the start-up row stand in the pending list with their
figures, and the stop count stays open (ngspice_stop_count).
