# xschem text writer for leaf cells
import os
import sys


class Sch:
    def __init__(self):
        self.lines = ['v {xschem version=3.4.8RC file_version=1.3}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
        self.pins = []
        self.np = 0
        self.slot = 0
        self.names = set()
    def pos(self):
        c = self.slot % 8; r = self.slot // 8; self.slot += 1
        return 200 + c * 300, 200 + r * 260
    def lab(self, x, y, net):
        self.np += 1
        self.lines.append('C {devices/lab_pin.sym} %d %d 0 0 {name=l%d lab=%s}' % (x, y, self.np, net))
    def text(self, x, y, s):
        self.lines.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (s, x, y))
    def port(self, net, kind='iopin'):
        y = -400 + 30 * len(self.pins)
        self.pins.append(net)
        self.np += 1
        self.lines.append('C {devices/%s.sym} -200 %d 0 0 {name=l%d lab=%s}' % (kind, y, self.np, net))
    def mos(self, typ, name, d, g, s, b, w, l, ng=1, note=None):
        assert name not in self.names; self.names.add(name)
        x, y = self.pos()
        self.lines.append('C {sg13g2_pr/sg13_lv_%s.sym} %d %d 0 0 {name=%s l=%s w=%s ng=%d m=1 model=sg13_lv_%s spiceprefix=X}' % (typ, x, y, name, l, w, ng, typ))
        if typ == 'nmos':
            self.lab(x + 20, y - 30, d); self.lab(x + 20, y + 30, s)
        else:
            self.lab(x + 20, y - 30, s); self.lab(x + 20, y + 30, d)
        self.lab(x - 20, y, g); self.lab(x + 20, y, b)
        if note: self.text(x + 40, y - 60, note)
    def nmos(self, *a, **k): self.mos('nmos', *a, **k)
    def pmos(self, *a, **k): self.mos('pmos', *a, **k)
    def res(self, name, p, m, w, l, b=0, note=None):
        assert name not in self.names; self.names.add(name)
        x, y = self.pos()
        self.lines.append('C {sg13g2_pr/rhigh.sym} %d %d 0 0 {name=%s w=%s l=%s model=rhigh body=VSS spiceprefix=X b=%d m=1}' % (x, y, name, w, l, b))
        self.lab(x, y - 30, p); self.lab(x, y + 30, m)
        if note: self.text(x + 40, y - 60, note)
    def cmim(self, name, a, b, w, l, note=None):
        assert name not in self.names; self.names.add(name)
        x, y = self.pos()
        self.lines.append('C {sg13g2_pr/cap_cmim.sym} %d %d 0 0 {name=%s model=cap_cmim w=%s l=%s m=1 spiceprefix=X}' % (x, y, name, w, l))
        self.lab(x, y - 30, a); self.lab(x, y + 30, b)
        if note: self.text(x + 40, y - 60, note)
    def iso(self, name, isosub, nwell, sub, w, l, note=None):
        x, y = self.pos()
        self.lines.append('C {sg13g2_pr/isolbox.sym} %d %d 0 0 {name=%s model=isolbox l=%s w=%s spiceprefix=X}' % (x, y, name, l, w))
        self.lab(x, y - 60, isosub); self.lab(x, y, nwell); self.lab(x, y + 60, sub)
        if note: self.text(x + 40, y - 60, note)
    def wire(self, name, net, c, note=None):
        x, y = self.pos()
        self.lines.append('C {devices/capa.sym} %d %d 0 0 {name=%s value=%s m=1}' % (x, y, name, c))
        self.lab(x, y - 30, net); self.lab(x, y + 30, 'VSS')
        if note: self.text(x + 40, y - 60, note)
    def wires(self, loads, labelled):
        for net, c in loads:
            self.wire('C' + net, net, c, note='estimated wire load' if net == labelled else None)
    def write(self, path):
        script = os.path.relpath(os.path.abspath(sys.argv[0]), os.path.dirname(os.path.abspath(path)) + '/..')
        note = 'T {typed out by %s: change the script, then make schematics} -200 -500 0 0 0.3 0.3 {}' % script
        open(path, 'w').write('\n'.join(self.lines[:6] + [note] + self.lines[6:]) + '\n')
