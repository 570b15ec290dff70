def um(v):
    return f'{v:g}u'


class Sheet:
    def __init__(self):
        self.lines = ['v {xschem version=3.4.8RC file_version=1.3}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
        self.nlab = 0

    def text(self, s, x, y, size=0.2):
        self.lines.append(f'T {{{s}}} {x} {y} 0 0 {size} {size} {{}}')

    def lab(self, x, y, net, right):
        self.nlab += 1
        self.lines.append(f'C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{self.nlab} lab={net}}}')

    def mos(self, kind, name, x, y, d, g, s, b, w, l, ng=1):
        self.lines.append(f'C {{sg13g2_pr/sg13_hv_{kind}.sym}} {x} {y} 0 0 {{name={name} l={um(l)} w={um(w)} '
                          f'ng={ng} m=1 model=sg13_hv_{kind} spiceprefix=X}}')
        dy = 30 if kind == 'pmos' else -30      # PMOS has its drain at the bottom
        self.lab(x + 20, y + dy, d, True)
        self.lab(x - 20, y, g, False)
        self.lab(x + 20, y - dy, s, True)
        self.lab(x + 20, y, b, True)

    def ports(self, names, y0):
        for i, p in enumerate(names):
            self.lines.append(f'C {{iopin.sym}} -400 {y0 + 20 * i} 0 0 {{name=p{i + 1} lab={p}}}')
