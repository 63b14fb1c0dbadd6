multiplier: the drawn squarer alone, follower source, low-pass capacitor and trim DAC load
.option method=gear reltol=1e-4

.param asrc=0

* supplies
vddm vddm 0 {vdd}
vddd vddd 0 {vdd}
vddf vddf 0 {vdd}
ven en 0 {vdd}

* bias fixture: 250 nA times T/300 K into one diode-connected unit
bib vddf nbias i=250n*(temper+273.15)/300
xnb nbias nbias 0 0 sg13_lv_nmos w=2u l=10u ng=1

* follower fixture: 0.7 V through 1/gm of a 0.5 uA PMOS follower in weak inversion
* (n U_T / I_D, 67 kohm at tt; I_D follows T, so 1/gm stays near 67 kohm at every corner)
vsp sp 0 dc 0.7 sin(0.7 {asrc/2} 125k 0 0 0)
vsn sn 0 dc 0.7 sin(0.7 {asrc/2} 125k 0 0 180)
rfp sp xp 67k
rfn sn xn 67k

* cell under test, X = Y: a squarer
xdut xp xn xp xn outp outn nbias en vddm 0 multiplier

* low-pass input capacitor, as in the low-pass cell
xc1 outp outn cap_cmim w=66e-6 l=66e-6 m=1

* trim DAC at code 31: 32 units of I_B/312 into each output through an on steering switch
bid dref 0 i=32*250n*(temper+273.15)/300/312
xpd dref dref vddd vddd sg13_lv_pmos w=64u l=10u ng=32
xup dp dref vddd vddd sg13_lv_pmos w=64u l=10u ng=32
xsp sdp 0 dp vddd sg13_lv_pmos w=0.3u l=0.13u ng=1
xun dn dref vddd vddd sg13_lv_pmos w=64u l=10u ng=32
xsn sdn 0 dn vddd sg13_lv_pmos w=0.3u l=0.13u ng=1
vip sdp outp 0
vin sdn outn 0

.control
let missing = 0

* zero amplitude: operating point and offset
op
let q = (2*v(vddm) - v(outp) - v(outn))/(-i(vddm))
set rm = $&q
let q = -i(vddm) + i(vip) + i(vin)
set it = $&q
let q = v(outp) - v(outn)
set vos = $&q

* first amplitude: about 10 mV peak at the gates
alterparam asrc=11.4e-3
reset
tran 40n 280u 0 40n
let vg = v(xdut.g1) - v(xdut.g2)
let vo = v(outp) - v(outn)
let am = 1e30
let an = 1e30
let av = 1e30
meas tran am max vg from=160u to=280u
meas tran an min vg from=160u to=280u
meas tran av avg vo from=160u to=280u
if am > 1e29 or an > 1e29 or av > 1e29
  let missing = missing + 1
end
set missing = $&missing
let q = (am - an)/2
set a1 = $&q
set avg1 = $&av
let q = (am - an)/2/11.4e-3
set ratio = $&q

* second amplitude: about 28.5 mV peak at the gates
let q = 28.5e-3/$ratio
set asrc2 = $&q
alterparam asrc = $asrc2
reset
tran 40n 280u 0 40n
let missing = $missing
let vg = v(xdut.g1) - v(xdut.g2)
let vo = v(outp) - v(outn)
let am = 1e30
let an = 1e30
let av = 1e30
meas tran am max vg from=160u to=280u
meas tran an min vg from=160u to=280u
meas tran av avg vo from=160u to=280u
if am > 1e29 or an > 1e29 or av > 1e29
  let missing = missing + 1
end

* squarer law: mean output = a A^2 + b, A in mV, output in uV
let a1_mv = $a1*1e3
let a2_mv = (am - an)/2*1e3
let avg1_uv = $avg1*1e6
let avg2_uv = av*1e6
let gain_uv_per_mv2 = (avg2_uv - avg1_uv)/(a2_mv^2 - a1_mv^2)

* offset over the trim unit I_B/312, with I_T = 4 I_B
let rm = $rm
let it = $it
let unit = $it/4/312
let offset_units = $vos/rm/unit

let gate_mv_1 = a1_mv
let gate_mv_2 = a2_mv
let gate_per_source = $ratio
let rm_kohm = rm/1e3
let i_t_ua = it*1e6
let unit_pa = unit*1e12
let offset_uv = $vos*1e6
print gain_uv_per_mv2 offset_units gate_mv_1 gate_mv_2 gate_per_source rm_kohm i_t_ua unit_pa offset_uv missing
.endc
.end
