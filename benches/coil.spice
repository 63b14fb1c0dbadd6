* Coil, tuned at 125 kHz with Q = 20
.subckt coil INP INN ENVELOPE amp=1m
.param freq=125k q=20 lcoil=1m
.param omega={2*3.141592653589793*freq}
.param ccoil={1/(omega*omega*lcoil)} rloss={omega*lcoil/q}
* amp is the pin amplitude at resonance, Q times the EMF; ENVELOPE keys it from 0 to 1
bemf emf INN v={amp/q*v(ENVELOPE)*sin(2*pi*freq*time)}
rloss emf coil_mid {rloss}
lcoil coil_mid INP {lcoil}
ctune INP INN {ccoil}
.ends coil
