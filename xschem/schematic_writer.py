"""Writer for xschem leaf schematics placed by script."""
Z1, Z2, WMIN = 0.34, 0.38, 0.15

def junctions(w, ng):
    """ad, as, pd, ps (um, um2) by the kit's as=0 formulas."""
    wf = max(w / ng, WMIN)
    if ng % 2:
        a = wf * (Z1 + (ng - 1) / 2 * Z2)
        p = 2 * (wf * ((ng - 1) / 2 + 1) + Z1 + (ng - 1) / 2 * Z2)
        return a, a, p, p
    as_ = wf * (2 * Z1 + max(0, (ng - 2) / 2) * Z2)
    ad = wf * Z2 / 2 * ng
    ps = 2 * (wf * (2 + max(ng - 2, 0) / 2) + 2 * Z1 + max(ng - 2, 0) / 2 * Z2)
    pd = (wf + Z2) * ng
    return ad, as_, pd, ps

def g(x):
    return ('%.4g' % x)

class Sheet:
    def __init__(self):
        self.lines = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
        self.names = set()
        self.nlab = 0
        self.x, self.y = 0, 0

    def _name(self, n):
        assert n not in self.names, n
        self.names.add(n)

    def lab(self, x, y, net):
        self.nlab += 1
        self.lines.append('C {lab_pin.sym} %d %d 0 0 {name=l%d lab=%s}' % (x, y, self.nlab, net))

    def text(self, x, y, s, size=0.2):
        self.lines.append('T {%s} %d %d 0 0 %g %g {}' % (s, x, y, size, size))

    def pin(self, kind, net, x, y):
        n = 'p%d' % (len([l for l in self.lines if 'pin.sym' in l]) + 1)
        self.lines.append('C {%s.sym} %d %d 0 0 {name=%s lab=%s}' % (kind, x, y, n, net))

    def mos(self, x, y, kind, name, d, gt, s, b, w, l, ng=1, note=''):
        self._name(name)
        ad, as_, pd, ps = junctions(w, ng)
        model = 'sg13_lv_%s' % kind
        self.lines.append('C {sg13g2_pr/%s.sym} %d %d 0 0 {name=%s\nl=%su\nw=%su\nng=%d\nm=1\nmodel=%s\nspiceprefix=X\n'
                          'ad=%se-12 as=%se-12 pd=%su ps=%su\n'
                          'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"\n}'
                          % (model, x, y, name, g(l), g(w), ng, model, g(ad), g(as_), g(pd), g(ps)))
        if kind == 'nmos':
            self.lab(x + 20, y - 30, d); self.lab(x + 20, y + 30, s)
        else:
            self.lab(x + 20, y + 30, d); self.lab(x + 20, y - 30, s)
        self.lab(x - 20, y, gt); self.lab(x + 20, y, b)
        if note:
            self.text(x - 60, y + 50, note)

    def cap(self, x, y, name, a, b, w, l, note=''):
        self._name(name)
        self.lines.append('C {sg13g2_pr/cap_cmim.sym} %d %d 0 0 {name=%s\nmodel=cap_cmim\nw=%se-6\nl=%se-6\nm=1\nspiceprefix=X\n}'
                          % (x, y, name, g(w), g(l)))
        self.lab(x, y - 30, a); self.lab(x, y + 30, b)
        if note:
            self.text(x - 60, y + 50, note)

    def res(self, x, y, name, a, b, w, l, body='VSS', note=''):
        self._name(name)
        self.lines.append('C {sg13g2_pr/rppd.sym} %d %d 0 0 {name=%s\nw=%se-6\nl=%se-6\nmodel=rppd\nbody=%s\nspiceprefix=X\nb=0\nm=1\n}'
                          % (x, y, name, g(w), g(l), body))
        self.lab(x, y - 30, a); self.lab(x, y + 30, b)
        if note:
            self.text(x - 60, y + 50, note)

    def cpar(self, x, y, name, a, b, c, note=''):
        self._name(name)
        self.lines.append('C {sg13g2_pr/cap_cpara.sym} %d %d 0 0 {name=%s model=cparasitic C=%s spiceprefix=X}'
                          % (x, y, name, c))
        self.lab(x, y - 30, a); self.lab(x, y + 30, b)
        if note:
            self.text(x - 60, y + 50, note)

    def cell(self, x, y, kind, name, a, out, note='', vdd='VDD', vss='VSS'):
        self._name(name)
        self.lines.append('C {sg13g2_stdcells/sg13g2_%s.sym} %d %d 0 0 {name=%s VDD=%s VSS=%s prefix=sg13g2_ }'
                          % (kind, x, y, name, vdd, vss))
        self.lab(x - 40, y, a); self.lab(x + 40, y, out)
        if note:
            self.text(x - 60, y + 40, note)

    def write(self, path):
        open(path, 'w').write('\n'.join(self.lines) + '\n')
