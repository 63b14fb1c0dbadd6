import sys, os
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sch import Sch
E = os.environ.get
s = Sch()
for p in 'VDD VSS EN ENB NBIAS PBIAS VCM BIAS_OK'.split():
    s.port(p)
C = dict(w='100u', l='2u', ng=10)
U = dict(w='2u', l='10u', ng=1)
# enable inverter
s.pmos('MENP', 'ENB', 'EN', 'VDD', 'VDD', '1u', '0.5u', note='ENB inverter')
s.nmos('MENN1', 'ENB', 'EN', 'SEN', 'VSS', '0.15u', '10u', note='stack of two: 1.3 nA off at 105 C')
s.nmos('MENN2', 'SEN', 'EN', 'VSS', 'VSS', '0.15u', '10u')
# core
s.pmos('MP1', 'PG', 'PG', 'VDD', 'VDD', note='core diode, W/L = 50: inversion coefficient 0.02', **C)
for i in range(8):
    s.pmos('MP2_%d' % i, 'DP2', 'PG', 'SRB', 'SRB', note='degenerated, 1 of K = 8; n-well on its source' if i == 0 else None, **C)
s.res('RB', 'VDD', 'SRB', '0.5u', E('RB_L', '26.8u'), b=2, note='R_B: n U_T ln 8 / 250 nA')
s.pmos('MSW2', 'NBIAS', 'ENB', 'DP2', 'VDD', '1u', '1u', note='branch switch, drain side')
s.nmos('MN1', 'NBIAS', 'NBIAS', 'VSS', 'VSS', note='NBIAS unit, diode', **U)
s.nmos('MN2', 'DN2', 'NBIAS', 'VSS', 'VSS', note='NMOS unit, copy into PG', **U)
s.nmos('MC2', 'DC2', 'VCM', 'DN2', 'VSS', '22.5u', '1u', ng=2, note='cascode: V_DS of MN2 near that of MN1')
s.pmos('MSW4', 'DC2', 'ENB', 'PG', 'VDD', '1u', '1u', note='branch switch, drain side')
s.pmos('MOFFG', 'PG', 'EN', 'VDD', 'VDD', '0.5u', '1u', note='PG to VDD when off')
s.nmos('MOFFN', 'NBIAS', 'ENB', 'VSS', 'VSS', '0.15u', '0.5u', note='NBIAS to VSS when off; small gate: 0.6 nA tunnelling')
# PBIAS
s.nmos('MN3', 'DN3', 'NBIAS', 'VSS', 'VSS', note='NMOS unit, copy into PBIAS', **U)
s.nmos('MC3', 'DC3', 'VCM', 'DN3', 'VSS', '22.5u', '1u', ng=2, note='cascode, as MC2')
s.pmos('MSW5', 'DC3', 'ENB', 'PBIAS', 'PBIAS', '1u', '0.5u', note='branch switch, n-well on its source: passes at slow')
s.pmos('MP3', 'PBIAS', 'PBIAS', 'VDD', 'VDD', note='PBIAS unit, diode', **U)
s.pmos('MOFFP', 'PBIAS', 'EN', 'VDD', 'VDD', '0.5u', '1u', note='PBIAS to VDD when off')
# start-up
s.pmos('MDSW', 'SDET', 'ENB', 'VDD', 'VDD', '1u', '0.5u', note='branch switch')
s.pmos('MDET', 'RUN', 'PBIAS', 'SDET', 'VDD', note='run detector, PMOS unit', **U)
s.nmos('MRST', 'RUN', 'ENB', 'VSS', 'VSS', '0.15u', '0.5u', note='RUN low when off')
s.nmos('MHOLD', 'RUN', 'NBIAS', 'SHD', 'VSS', '2u', '40u', note='hold, I_B / 4: RUN rises only once PBIAS carries I_B')
s.nmos('MHDSW', 'SHD', 'KICK', 'VSS', 'VSS', '0.15u', '0.5u', note='hold off once running')
s.cmim('CRUN', 'RUN', 'VSS', '11.5u', '11.5u', note='200 fF: RUN stays low on a supply ramp')
s.pmos('MKGP1', 'SKG', 'RUN', 'VDD', 'VDD', '0.5u', '0.5u', note='KICK = not (RUN or ENB)')
s.pmos('MKGP2', 'KICK', 'ENB', 'SKG', 'VDD', '0.5u', '0.5u')
s.nmos('MKGN1', 'KICK', 'RUN', 'VSS', 'VSS', '0.15u', '0.5u')
s.nmos('MKGN2', 'KICK', 'ENB', 'VSS', 'VSS', '0.15u', '0.5u')
s.nmos('MKSW', 'PG', 'EN', 'SKICK', 'VSS', '0.3u', '0.5u', note='kick switch')
s.nmos('MKICK', 'SKICK', 'KICK', 'VSS', 'VSS', '0.15u', '20u', note='kick, about 1 uA')
# VCM
s.pmos('MCM', 'DCM', 'PG', 'VDD', 'VDD', note='core copy: VCM up with the kick', **C)
s.pmos('MCMSW', 'VCM', 'ENB', 'DCM', 'VDD', '1u', '0.5u', note='branch switch, drain side: no junction bias when off')
s.port('VCM_FOLLOWER')
s.res('RCM1', 'VCM', 'VCM_FOLLOWER', '0.5u', '149.3u', b=1, note='VCM step, PTAT: two thirds of it')
s.res('RCM2', 'VCM_FOLLOWER', 'WCM', '0.5u', '149.3u', b=0, note='follower input: the pair V_GS plus a third of the step')
s.nmos('MCMD', 'WCM', 'WCM', 'VSS', 'VSS', '22.5u', '1u', ng=2, note='replica of the stage-1 pair: W/L 90 at 1 uA')
s.nmos('MCMOFF', 'VCM', 'ENB', 'VSS', 'VSS', '0.15u', '0.5u', note='VCM to VSS when off')
# headroom: replica stack fed by I_B / 5, its current against 0.83 of that
s.pmos('MHSW', 'SH', 'ENB', 'VDD', 'VDD', '0.5u', '1u', note='branch switch')
s.pmos('MHP', 'HT', 'PBIAS', 'SH', 'VDD', '2u', '50u', note='I_B / 5 into the stack')
s.res('RH', 'HT', 'HN', '0.5u', E('RH_L', '80u'), b=29, note='R_H: about 0.38 V at I_B / 5')
s.nmos('MHN', 'HN', 'HN', 'VSS', 'VSS', '2u', '50u', note='V_GS replica: unit density')
s.nmos('MHK', 'QH', 'HN', 'VSS', 'VSS', '2u', '50u', note='copy of the stack current')
s.pmos('MQSW', 'SQ', 'ENB', 'VDD', 'VDD', '0.5u', '1u', note='branch switch')
s.pmos('MQP', 'QH', 'PBIAS', 'SQ', 'VDD', '2u', '60u', note='0.83 of I_B / 5: QH low once MHP saturates')
# settling delay after the kick
s.pmos('MDLSW', 'SDL', 'ENB', 'VDD', 'VDD', '1u', '0.5u', note='branch switch')
s.pmos('MDLP', 'DLY', 'PBIAS', 'SDL', 'VDD', '0.5u', '40u', note='I_B / 16 into C_DL: 25 us at tt')
s.cmim('CDL', 'DLY', 'VSS', '18u', '18u', note='C_DL, 0.5 pF')
s.nmos('MDLR', 'DLY', 'KICK', 'VSS', 'VSS', '0.5u', '0.5u', note='DLY low while kicking')
s.nmos('MDLO', 'DLY', 'ENB', 'VSS', 'VSS', '0.15u', '0.5u', note='DLY low when off')
s.pmos('MDIP', 'DLYB', 'DLY', 'VDD', 'VDD', '0.5u', '0.5u', note='DLY inverter')
s.nmos('MDIN1', 'DLYB', 'DLY', 'SDI', 'VSS', '0.15u', '10u', note='stack of two: high when off')
s.nmos('MDIN2', 'SDI', 'DLY', 'VSS', 'VSS', '0.15u', '10u')
# BIAS_OK = DLY and not QH
s.pmos('MNRP1', 'NRM', 'QH', 'VDD', 'VDD', '0.5u', '0.5u', note='NOR of QH and DLYB')
s.pmos('MNRP2', 'BIAS_OK', 'DLYB', 'NRM', 'VDD', '0.5u', '0.5u')
s.nmos('MNRN1', 'BIAS_OK', 'QH', 'VSS', 'VSS', '0.15u', '0.5u')
s.nmos('MNRN2', 'BIAS_OK', 'DLYB', 'VSS', 'VSS', '0.15u', '0.5u')
# wire loads
s.wires([('ENB', '50f'), ('SRB', '5f'), ('DP2', '5f'), ('DN2', '2f'), ('DN3', '2f'), ('DC2', '2f'), ('DC3', '2f'), ('SEN', '1f'), ('SDET', '2f'), ('RUN', '2f'), ('SKG', '1f'), ('KICK', '2f'), ('SKICK', '2f'),
         ('DCM', '2f'), ('WCM', '5f'), ('VCM_FOLLOWER', '5f'), ('SH', '2f'), ('HT', '5f'), ('HN', '10f'), ('SHD', '1f'), ('SQ', '2f'), ('QH', '2f'), ('SDL', '2f'), ('DLY', '2f'), ('SDI', '1f'), ('DLYB', '2f'), ('NRM', '1f')], 'SRB')
s.write(sys.argv[1])
