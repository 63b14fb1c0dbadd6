* Lumped coil model: L and its loss resistance in series with the induced voltage, tuned by C
* across the pins. Q = 20 at 125 kHz, so the pin amplitude at resonance is 20 times the EMF.
* ENVELOPE is the transmitter's keying (0 to 1, real edges); AMP the pin amplitude in volts.
.subckt coil INP INN ENVELOPE amp=1m
.param freq=125k q=20 lcoil=1m
.param ccoil={1/((2*pi*freq)**2*lcoil)} rloss={2*pi*freq*lcoil/q}
bemf emf INN v={amp/q*v(ENVELOPE)*sin(2*pi*freq*time)}
rloss emf coil_mid {rloss}
lcoil coil_mid INP {lcoil}
ctune INP INN {ccoil}
.ends coil
