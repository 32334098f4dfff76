"""Junction areas and number format for the bank writer."""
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
