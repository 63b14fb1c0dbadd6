import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sch import Sch

# sizes come from the drawing, so that layout and schematic cannot drift apart
root = os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', '..')
size = {}
for line in open(os.path.join(root, 'layout', 'multiplier.tcl')):
    found = re.match(r'set (\w+) ([0-9.]+)', line)
    if found:
        size[found[1]] = found[2]


def um(key):
    return size[key] + 'u'


s = Sch()
for p in 'XP XN YP YN OUTP OUTN NBIAS EN VDD VSS'.split():
    s.port(p)


def chain(name, first, last, segments, length, note):
    nets = [first] + ['%s_NODE%d' % (name, k) for k in range(1, segments)] + [last]
    for k in range(segments):
        s.res('%s_%d' % (name, k + 1), nets[k], nets[k + 1], um('res_w'), length,
              note=note if k == 0 else None)


# voltage adders, 8 matched halves
adders = [('RH1', 'XP', 'G1'), ('RH2', 'YP', 'G1'), ('RH3', 'XN', 'G2'), ('RH4', 'YN', 'G2'),
          ('RH5', 'XP', 'G3'), ('RH6', 'YN', 'G3'), ('RH7', 'XN', 'G4'), ('RH8', 'YP', 'G4')]
for k, (name, first, last) in enumerate(adders):
    note = ('R_h 1 Mohm in %s straight segments as drawn: R_h/2 against the 67 kohm followers'
            % size['adder_segments']) if k == 0 else 'as RH1'
    chain(name, first, last, int(size['adder_segments']), um('adder_segment_l'), note)

# core, common source
core = dict(w='%gu' % (float(size['core_w']) * int(size['core_fingers'])), l=um('core_l'),
            ng=int(size['core_fingers']))
s.nmos('M1', 'OUTN', 'G1', 'S', 'VSS', note='WL 400 um^2: sigma VT near 0.2 mV; L 4u for IC near 0.02', **core)
s.nmos('M2', 'OUTN', 'G2', 'S', 'VSS', note='as M1', **core)
s.nmos('M3', 'OUTP', 'G3', 'S', 'VSS', note='as M1', **core)
s.nmos('M4', 'OUTP', 'G4', 'S', 'VSS', note='as M1', **core)

# loads
chain('RM1', 'VDD', 'OUTP', int(size['load_segments']), um('load_segment_l'),
      'R_M 460 kohm in %s straight segments as drawn: 230 mV drop at tt' % size['load_segments'])
chain('RM2', 'VDD', 'OUTN', int(size['load_segments']), um('load_segment_l'), 'as RM1')

# enable switch and tail
s.nmos('MEN', 'S', 'EN', 'T', 'VSS', um('enable_w'), um('enable_l'), note='enable switch: 10 mV at 1 uA; NBIAS also off')
for k in range(1, int(size['tail_units']) + 1):
    s.nmos('MT%d' % k, 'T', 'NBIAS', 'VSS', 'VSS', um('tail_w'), um('tail_l'),
           note='tail, 4 units of I_B: 1 uA at tt; bias unit: V_DS 0.47 V at slow' if k == 1 else 'as MT1')
s.text(200, -100, 'no estimated wire loads: the drawn cell is simulated from its extraction')
s.write(sys.argv[1])
