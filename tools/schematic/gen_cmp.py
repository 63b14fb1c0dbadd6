import sys, os
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sch import Sch
s = Sch()
for p in 'INP INN OUT HYST_EN NBIAS PBIAS EN VDD VSS'.split():
    s.port(p)
P = dict(w='40u', l='2u', ng=4)
U = dict(w='2u', l='10u', ng=1)
# input stage
s.nmos('MT', 'TAIL', 'NBIAS', 'DT', 'VSS', note='tail, NMOS unit: I_B', **U)
s.nmos('MTSW', 'DT', 'EN', 'VSS', 'VSS', '1u', '0.5u', note='branch switch: below 1 mV')
s.nmos('MA', 'D1', 'INP', 'TAIL', 'VSS', note='pair, W/L = 20: weak inversion', **P)
s.nmos('MB', 'O1', 'INN', 'TAIL', 'VSS', **P)
s.pmos('ML1', 'D1', 'D1', 'VDD', 'VDD', '20u', '4u', ng=2, note='mirror load, W/L = 5: V_SG leaves the pair its V_DS')
s.pmos('ML2', 'O1', 'D1', 'VDD', 'VDD', '20u', '4u', ng=2)
# second stage
s.pmos('MS', 'O2', 'O1', 'VDD', 'VDD', '20u', '4u', ng=2, note='as the load: I_B / 2 at balance')
s.nmos('MSK1', 'O2', 'NBIAS', 'SK', 'VSS', note='two NMOS units in series: I_B / 2', **U)
s.nmos('MSK2', 'SK', 'NBIAS', 'DS2', 'VSS', **U)
s.nmos('MSSW', 'DS2', 'EN', 'VSS', 'VSS', '1u', '0.5u', note='branch switch')
# OUT = not O2 through a Schmitt trigger
s.pmos('MOFF', 'O2', 'EN', 'VDD', 'VDD', '0.5u', '0.5u', note='O2 high when off, so OUT low')
s.pmos('MOP1', 'XP', 'O2', 'VDD', 'VDD', '1u', '0.5u', note='Schmitt trigger: OUT snaps while O2 creeps')
s.pmos('MOP2', 'OUT', 'O2', 'XP', 'VDD', '1u', '0.5u')
s.pmos('MOPF', 'VSS', 'OUT', 'XP', 'VDD', '0.5u', '0.5u', note='feedback: lower trip of O2')
s.nmos('MON1', 'OUT', 'O2', 'XN', 'VSS', '0.5u', '0.5u')
s.nmos('MON2', 'XN', 'O2', 'VSS', 'VSS', '0.5u', '0.5u')
s.nmos('MONF', 'VDD', 'OUT', 'XN', 'VSS', '0.3u', '0.5u', note='feedback: upper trip of O2')
# The snap must not run in picoseconds: through the gate-drain capacitance of the input devices it
# would kick O2, and ngspice often fails to converge there. 100 fF on each node of the trigger and
# on O2 gives edges of about 10 ns, and the same on OUTB.
s.cmim('CSO2', 'O2', 'VSS', '8u', '8u', note='100 fF')
s.cmim('CSXP', 'XP', 'VSS', '8u', '8u')
s.cmim('CSXN', 'XN', 'VSS', '8u', '8u')
s.cmim('CSOUT', 'OUT', 'VSS', '8u', '8u')
s.pmos('MIP', 'OUTB', 'OUT', 'VDD', 'VDD', '0.5u', '0.5u', note='OUT inverter')
s.nmos('MIN', 'OUTB', 'OUT', 'VSS', 'VSS', '0.15u', '2u')
# hysteresis: I_H steered by OUT
s.pmos('MHA', 'HONB', 'EN', 'VDD', 'VDD', '0.5u', '0.5u', note='NAND of EN and HYST_EN')
s.pmos('MHB', 'HONB', 'HYST_EN', 'VDD', 'VDD', '0.5u', '0.5u')
s.nmos('MHC', 'HONB', 'HYST_EN', 'HM', 'VSS', '0.3u', '0.5u')
s.nmos('MHD', 'HM', 'EN', 'VSS', 'VSS', '0.3u', '0.5u')
s.pmos('MH', 'SHY', 'PBIAS', 'VDD', 'VDD', '0.15u', '100u', note='I_H about I_B / 130: 1 mV wide')
s.pmos('MHSW', 'HY', 'HONB', 'SHY', 'VDD', '0.5u', '0.5u', note='branch switch, drain side: SHY stays at VDD when off')
s.pmos('MHS1', 'O1', 'G1', 'HY', 'VDD', '0.3u', '0.5u', note='into O1 while OUT high')
s.pmos('MHS2', 'D1', 'G2', 'HY', 'VDD', '0.3u', '0.5u', note='into D1 while OUT low')
s.cmim('CSOUTB', 'OUTB', 'VSS', '8u', '8u', note='100 fF: the steering switches turn over in about 10 ns')
s.cmim('CSHY', 'HY', 'VSS', '5.7u', '5.7u', note='50 fF: HY holds while they do')
# Both steering switches stay off while the hysteresis is off. Toggled with OUT during the search,
# they moved the floating HY between O1 and D1 at every snap, and ngspice stopped there.
s.pmos('MHIP', 'HON', 'HONB', 'VDD', 'VDD', '0.5u', '0.5u', note='HON inverter')
s.nmos('MHIN', 'HON', 'HONB', 'VSS', 'VSS', '0.3u', '0.5u')
s.pmos('MG1A', 'G1', 'OUT', 'VDD', 'VDD', '0.5u', '0.5u', note='G1 = NAND of OUT and HON')
s.pmos('MG1B', 'G1', 'HON', 'VDD', 'VDD', '0.5u', '0.5u')
s.nmos('MG1C', 'G1', 'OUT', 'X1', 'VSS', '0.3u', '0.5u')
s.nmos('MG1D', 'X1', 'HON', 'VSS', 'VSS', '0.3u', '0.5u')
s.pmos('MG2A', 'G2', 'OUTB', 'VDD', 'VDD', '0.5u', '0.5u', note='G2 = NAND of OUTB and HON')
s.pmos('MG2B', 'G2', 'HON', 'VDD', 'VDD', '0.5u', '0.5u')
s.nmos('MG2C', 'G2', 'OUTB', 'X2', 'VSS', '0.3u', '0.5u')
s.nmos('MG2D', 'X2', 'HON', 'VSS', 'VSS', '0.3u', '0.5u')
s.cmim('CSG1', 'G1', 'VSS', '8u', '8u', note='100 fF, as OUTB')
s.cmim('CSG2', 'G2', 'VSS', '8u', '8u')
s.wires([('TAIL', '5f'), ('DT', '2f'), ('D1', '5f'), ('O1', '5f'), ('O2', '5f'), ('DS2', '2f'), ('SK', '2f'), ('XP', '2f'), ('XN', '2f'), ('OUT', '2f'),
         ('OUTB', '2f'), ('HONB', '2f'), ('HM', '1f'), ('SHY', '1f'), ('HY', '2f'),
         ('HON', '2f'), ('G1', '2f'), ('G2', '2f'), ('X1', '1f'), ('X2', '1f')], 'TAIL')
s.write(sys.argv[1])
