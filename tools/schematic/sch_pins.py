"""Small helper that writes xschem text: devices with a lab_pin on each pin."""
OFF = {
    'nmos': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
    'pmos': {'S': (20, -30), 'G': (-20, 0), 'D': (20, 30), 'B': (20, 0)},
    'rhigh': {'P': (0, -30), 'M': (0, 30)},
    'cmim': {'c0': (0, -30), 'c1': (0, 30)},
    'capa': {'p': (0, -30), 'm': (0, 30)},
}
SYM = {'nmos': 'sg13g2_pr/sg13_lv_nmos.sym', 'pmos': 'sg13g2_pr/sg13_lv_pmos.sym',
       'rhigh': 'sg13g2_pr/rhigh.sym', 'cmim': 'sg13g2_pr/cap_cmim.sym', 'capa': 'devices/capa.sym'}

class Sch:
    def __init__(self):
        self.lines = ['v {xschem version=3.4.8RC file_version=1.3}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
        self.n = 0
        self.ports = []
    def lab(self, x, y, net):
        self.n += 1
        self.lines.append(f'C {{devices/lab_pin.sym}} {x} {y} 0 0 {{name=p{self.n} lab={net}}}')
    def port(self, net, kind='iopin'):
        self.n += 1
        y = -400 + 20 * len(self.ports)
        self.ports.append(net)
        self.lines.append(f'C {{devices/{kind}.sym}} -600 {y} 0 0 {{name=p{self.n} lab={net}}}')
    def text(self, s, x, y):
        self.lines.append(f'T {{{s}}} {x} {y} 0 0 0.2 0.2 {{}}')
    def dev(self, kind, x, y, name, pins, note=None, **p):
        if kind == 'nmos':
            par = f"name={name} l={p['l']} w={p['w']} ng={p.get('ng',1)} m=1 model=sg13_lv_nmos spiceprefix=X"
        elif kind == 'pmos':
            par = f"name={name} l={p['l']} w={p['w']} ng={p.get('ng',1)} m=1 model=sg13_lv_pmos spiceprefix=X"
        elif kind == 'rhigh':
            par = f"name={name} w={p['w']} l={p['l']} model=rhigh body=VSS spiceprefix=X b={p.get('b',0)} m=1"
        elif kind == 'cmim':
            par = f"name={name} model=cap_cmim w={p['w']} l={p['l']} m=1 spiceprefix=X"
        elif kind == 'capa':
            par = f"name={name} m=1 value={p['value']}"
        self.lines.append(f'C {{{SYM[kind]}}} {x} {y} 0 0 {{{par}}}')
        for pin, net in pins.items():
            dx, dy = OFF[kind][pin]
            self.lab(x + dx, y + dy, net)
        if note:
            self.text(note, x + 40, y - 20)
    def write(self, path):
        open(path, 'w').write('\n'.join(self.lines) + '\n')
