* Lumped coil model: L and its loss resistance in series with the induced voltage, tuned by C
* across the pins. Q = 20 at 125 kHz, so the pin amplitude at resonance is 20 times the EMF.
* ENVELOPE is the transmitter's keying (0 to 1, real edges); AMP the pin amplitude in volts.
.subckt coil INP INN ENVELOPE amp=1m
.param freq=125k q=20 lcoil=1m
.param omega={2*3.141592653589793*freq}
.param ccoil={1/(omega*omega*lcoil)} rloss={omega*lcoil/q}
bemf emf INN v={amp/q*v(ENVELOPE)*sin(2*pi*freq*time)}
rloss emf coil_mid {rloss}
lcoil coil_mid INP {lcoil}
ctune INP INN {ccoil}
.ends coil
