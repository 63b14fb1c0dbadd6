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
