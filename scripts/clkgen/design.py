# Clock generator sizing helpers

import math
Z1, Z2, WMIN = 0.34, 0.38, 0.15

def areas(w, ng):
    wf = max(w / ng, WMIN)
    if ng % 2 == 1:
        a = wf * (Z1 + (ng - 1) / 2 * Z2)
        p = 2 * (wf * ((ng - 1) / 2 + 1) + Z1 + (ng - 1) / 2 * Z2)
        return a, a, p, p
    a_s = wf * (2 * Z1 + max(0, (ng - 2) / 2) * Z2)
    a_d = wf * Z2 / 2 * ng
    p_s = 2 * (wf * (2 + max(ng - 2, 0) / 2) + 2 * Z1 + max(ng - 2, 0) / 2 * Z2)
    p_d = (wf + Z2) * ng
    return a_s, a_d, p_s, p_d

class Cell:
    def __init__(s):
        s.dev = []   # (name, kind, d, g, s, w, l, ng, note)
        s.caps = []  # (name, a, b, value, note)
        s.labels = []
    def mos(s, name, kind, d, g, src, w, l, note):
        ng = max(1, math.ceil(w / 5.0 - 1e-9))
        s.dev.append((name, kind, d, g, src, w, l, ng, note))
    def inv(s, name, i, o, wn, wp, note, l=0.13):
        s.mos('MN' + name, 'n', o, i, 'vss', wn, l, note)
        s.mos('MP' + name, 'p', o, i, 'vddd', wp, l, note)
    def nand(s, name, a, b, o, wn, wp, note):
        s.mos('MN' + name + 'A', 'n', o, a, o + '_' + name.lower(), wn, 0.13, note)
        s.mos('MN' + name + 'B', 'n', o + '_' + name.lower(), b, 'vss', wn, 0.13, note)
        s.mos('MP' + name + 'A', 'p', o, a, 'vddd', wp, 0.13, note)
        s.mos('MP' + name + 'B', 'p', o, b, 'vddd', wp, 0.13, note)
    def nor(s, name, a, b, o, wn, wp, note):
        s.mos('MN' + name + 'A', 'n', o, a, 'vss', wn, 0.13, note)
        s.mos('MN' + name + 'B', 'n', o, b, 'vss', wn, 0.13, note)
        s.mos('MP' + name + 'A', 'p', o, a, o + '_' + name.lower(), wp, 0.13, note)
        s.mos('MP' + name + 'B', 'p', o + '_' + name.lower(), b, 'vddd', wp, 0.13, note)
    def cap(s, name, a, b, val, note):
        s.caps.append((name, a, b, val, note))
    def spice(s):
        out = ['.subckt clkgen clk run p1 p1b p1e p1eb p2 p2b vddd vss']
        for (n, k, d, g, src, w, l, ng, note) in s.dev:
            a_s, a_d, p_s, p_d = areas(w, ng)
            b = 'vss' if k == 'n' else 'vddd'
            out.append(f'X{n} {d} {g} {src} {b} sg13_lv_{k}mos w={w:g}u l={l:g}u ng={ng} m=1 '
                       f'as={a_s:.4g}p ad={a_d:.4g}p ps={p_s:.4g}u pd={p_d:.4g}u')
        for (n, a, b, v, note) in s.caps:
            out.append(f'X{n} {a} {b} cparasitic C={v}')
        out.append('.ends clkgen')
        return '\n'.join(out) + '\n'

def build(P):
    c = Cell()
    u = P
    # input and run latch
    c.inv('CLK', 'clk', 'clkb', 0.5, 1.0, 'input')
    c.nand('SET', 'run', 'clk', 'setb', 0.5, 0.5, 'run latch')
    c.nand('RQ', 'setb', 'runqb', 'runq', 0.5, 0.5, 'run latch')
    c.nand('RQB', 'run', 'runq', 'runqb', 0.5, 0.5, 'run latch')
    c.nand('REQ', 'clkb', 'runq', 'req1', 1.0, 1.0, 'request')
    c.inv('REQ', 'req1', 'req2', 0.5, 1.0, 'request')
    # cross-coupled gates
    c.nor('G1', 'req2', 'p2', 'g1', 1.0, u.get('g1p', 2.0), 'gate 1')
    c.nor('G2', 'req1', 'p1', 'g2', 1.0, 2.0, 'gate 2')
    # phase-1 chain: g1 -> d1 stages -> e (active high)
    prev = 'g1'
    n1 = u['n1']  # even
    for k in range(n1):
        nxt = 'e' if k == n1 - 1 else f'd1_{k+1}'
        if u.get('asym1'):
            if k % 2 == 0:
                c.mos(f'MND1_{k+1}', 'n', nxt, prev, 'vss', u['ewn'], u['dl1'], 'gap slow')
                c.mos(f'MPD1_{k+1}', 'p', nxt, prev, 'vddd', u['dwp'], 0.13, 'gap fast')
            else:
                c.mos(f'MND1_{k+1}', 'n', nxt, prev, 'vss', u['dwn'], 0.13, 'gap fast')
                c.mos(f'MPD1_{k+1}', 'p', nxt, prev, 'vddd', u['ewp'], u['dl1'], 'gap slow')
        else:
            c.inv(f'D1_{k+1}', prev, nxt, u['dwn'], u['dwp'], 'delay', l=u['dl1'])
        prev = nxt
    if n1 == 0:
        prev = 'g1'
    early = prev
    ne = u['ne']
    for k in range(ne):
        nxt = 'l' if k == ne - 1 else f'de_{k+1}'
        if u.get('asym'):
            if k % 2 == 0:
                c.mos(f'MNDE_{k+1}', 'n', nxt, prev, 'vss', u['dwn'], 0.13, 'lead fast')
                c.mos(f'MPDE_{k+1}', 'p', nxt, prev, 'vddd', u['ewp'], u['el'], 'lead slow')
            else:
                c.mos(f'MNDE_{k+1}', 'n', nxt, prev, 'vss', u['ewn'], u['el'], 'lead slow')
                c.mos(f'MPDE_{k+1}', 'p', nxt, prev, 'vddd', u['dwp'], 0.13, 'lead fast')
        else:
            c.inv(f'DE_{k+1}', prev, nxt, u['dwn'], u['dwp'], 'lead', l=u['el'])
        prev = nxt
    prev = 'g2'
    n2 = u['n2']
    for k in range(n2):
        nxt = 'm' if k == n2 - 1 else f'd2_{k+1}'
        lf = u.get('dl2f', u['dl2'])
        c.mos(f'MND2_{k+1}', 'n', nxt, prev, 'vss', u['dwn'], lf if k % 2 else u['dl2'], 'gap')
        c.mos(f'MPD2_{k+1}', 'p', nxt, prev, 'vddd', u['dwp'], u['dl2'] if k % 2 else lf, 'gap')
        prev = nxt
    # p1e: nand of early and late
    c.nand('E', early, 'l', 'eb', *u['nandE'], 'p1e')
    c.inv('P1E', 'eb', 'p1e', *u['p1e'], 'p1e driver')
    c.inv('P1EB1', 'eb', 'eb1', *u['p1eb1'], 'p1eb')
    c.inv('P1EB', 'eb1', 'p1eb', *u['p1eb'], 'p1eb driver')
    # p1 / p1b
    c.inv('P1A', 'l', 'p1_a', *u['p1a'], 'p1')
    c.inv('P1', 'p1_a', 'p1', *u['p1'], 'p1 driver')
    c.inv('P1BA', 'l', 'p1b_a', *u['p1ba'], 'p1b')
    c.inv('P1BB', 'p1b_a', 'p1b_b', *u['p1bb'], 'p1b')
    c.inv('P1B', 'p1b_b', 'p1b', *u['p1b'], 'p1b driver')
    c.inv('P2A', 'm', 'p2_a', *u['p2a'], 'p2')
    c.inv('P2', 'p2_a', 'p2', *u['p2'], 'p2 driver')
    c.inv('P2BA', 'm', 'p2b_a', *u['p2ba'], 'p2b')
    c.inv('P2BB', 'p2b_a', 'p2b_b', *u['p2bb'], 'p2b')
    c.inv('P2B', 'p2b_b', 'p2b', *u['p2b'], 'p2b driver')
    for o in ['p1', 'p1b', 'p1e', 'p1eb', 'p2', 'p2b']:
        c.cap('CW' + o.upper(), o, 'vss', '20f', 'wire')
    for o in ['g1', 'g2', 'l', 'm', 'eb', 'req1', 'req2']:
        c.cap('CW' + o.upper(), o, 'vss', '3f', 'wire')
    return c

P0 = dict(n1=4, ne=2, n2=6, dwn=0.5, dwp=1.0, dl1=0.13, dl2=0.36, el=0.6,
          nandE=(1.0, 1.0), p1e=(3, 6), p1eb1=(0.5, 1), p1eb=(1, 2),
          p1a=(2, 4), p1=(10, 20), p1ba=(1, 2), p1bb=(4, 8), p1b=(18, 36),
          p2a=(1.5, 3), p2=(4, 8), p2ba=(1, 2), p2bb=(2.5, 5), p2b=(8, 16))

PF = dict(P0)
PF.update(n1=0, dl2=0.34, el=0.6, g1p=3.0, p1a=(1.4,2.8), p1ba=(1.3,2), p1bb=(5,13), p2a=(1.1,2.2), p2bb=(3,8),
  p1=(10,23), p1b=(20,41), p1e=(3.5,8.5), p1eb1=(0.8,1.6), p1eb=(1.5,3), p2=(4,9.5), p2b=(9,18))
