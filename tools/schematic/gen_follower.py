import sys, os
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sch import Sch
s = Sch()
for p in 'FILTP FILTN HYST_EN NBIAS PBIAS EN VDD VSS'.split():
    s.port(p)
U = dict(w='2u', l='10u', ng=1)
# sense pair, degenerated, balanced at FILTP - FILTN = n U_T ln 6
s.nmos('MTA', 'SA', 'NBIAS', 'DT', 'VSS', '2u', '80u', note='tail, 55 nA at tt: NMOS current does not scale with 1/L')
s.nmos('MTB', 'SB', 'NBIAS', 'DT', 'VSS', '2u', '80u')
s.nmos('MTSW', 'DT', 'EN', 'VSS', 'VSS', '1u', '0.5u', note='branch switch')
s.nmos('MA', 'DA', 'FILTP', 'SA', 'VSS', '5u', '2u', note='one finger, weak inversion')
s.nmos('MB', 'DC', 'FILTN', 'SB', 'VSS', '30u', '2u', ng=6, note='six fingers of MA: dead zone')
s.res('RS', 'SA', 'SB', '0.5u', '76.7u', b=7, note='R_S 2 Mohm: loop gain near 1 with MSHARE as MOUT')
# I_A sunk from node A, I_B sourced into it
s.pmos('MPA', 'DA', 'DA', 'VDD', 'VDD', note='mirror of I_A', **U)
s.pmos('MPB', 'DB', 'DA', 'VDD', 'VDD', **U)
s.nmos('MNA', 'DB', 'DB', 'VSS', 'VSS', **U)
s.nmos('MNB', 'A', 'DB', 'VSS', 'VSS', **U)
s.pmos('MPC', 'DC', 'DC', 'VDD', 'VDD', note='mirror of I_B', **U)
s.pmos('MPD', 'A', 'DC', 'VDD', 'VDD', **U)
s.pmos('MOUT', 'A', 'HOLD', 'VDD', 'VDD', note='held current', **U)
# HOLD pulled down while I_A exceeds both
# The held current only rises, so it must not outrun FILTN, which follows it through 3 pF.
s.pmos('MF', 'DF', 'A', 'HOLD', 'VDD', '0.3u', '5u', note='charges the hold; long: its leakage at rest would hold HOLD below VDD')
s.nmos('MFL', 'DF', 'NBIAS', 'DFS', 'VSS', note='slew limit, I_B', **U)
s.nmos('MFSW', 'DFS', 'EN', 'VSS', 'VSS', '1u', '0.5u', note='branch switch')
s.cmim('CH1', 'HOLD', 'VDD', '45u', '45u', note='hold, 6 pF with CH2')
s.cmim('CH2', 'HOLD', 'VDD', '45u', '45u')
s.pmos('MDEC', 'HOLD', 'PBIAS', 'VDD', 'VDD', '0.15u', '160u', note='decay, about I_B / 200: the held current falls with n U_T C_H / I_DEC, 220 us at tt')
s.pmos('MRST', 'HOLD', 'HYST_EN', 'VDD', 'VDD', '0.3u', '2u', note='reset until HYST_EN; long: off leakage')
# share of the held level into FILTN
s.pmos('MSHARE', 'FILTN', 'HOLD', 'VDD', 'VDD', note='as MOUT', **U)
s.pmos('MDUMMY', 'FILTP', 'VDD', 'VDD', 'VDD', note='as MSHARE, off: leakage and junction on FILTP too', **U)
s.wires([('SA', '5f'), ('SB', '5f'), ('DT', '2f'), ('DA', '5f'), ('DB', '5f'), ('DC', '5f'), ('A', '5f'), ('DF', '2f'), ('DFS', '1f'), ('HOLD', '10f')], 'SA')
s.write(sys.argv[1])
