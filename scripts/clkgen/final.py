# Clock generator devices and sizes

import math
from design import areas

dev = []      # name, kind, d, g, s, w, l, gate
reason = {}   # gate -> comment
caps = []

def mos(gate, name, kind, d, g, s, w, l):
    dev.append((name, kind, d, g, s, w, l, gate))

def inv(gate, i, o, wn, wp, why, ln=0.13, lp=0.13):
    mos(gate, 'MN' + gate, 'n', o, i, 'vss', wn, ln)
    mos(gate, 'MP' + gate, 'p', o, i, 'vddd', wp, lp)
    reason[gate] = why

def nand(gate, a, b, o, wn, wp, why):
    mid = o + '_stack'
    mos(gate, 'MN' + gate + '_A', 'n', o, a, mid, wn, 0.13)
    mos(gate, 'MN' + gate + '_B', 'n', mid, b, 'vss', wn, 0.13)
    mos(gate, 'MP' + gate + '_A', 'p', o, a, 'vddd', wp, 0.13)
    mos(gate, 'MP' + gate + '_B', 'p', o, b, 'vddd', wp, 0.13)
    reason[gate] = why

def nor(gate, a, b, o, wn, wp, why):
    mid = o + '_stack'
    mos(gate, 'MN' + gate + '_A', 'n', o, a, 'vss', wn, 0.13)
    mos(gate, 'MN' + gate + '_B', 'n', o, b, 'vss', wn, 0.13)
    mos(gate, 'MP' + gate + '_A', 'p', o, a, mid, wp, 0.13)
    mos(gate, 'MP' + gate + '_B', 'p', mid, b, 'vddd', wp, 0.13)
    reason[gate] = why

# run latch and phase request
inv('CLK', 'clk', 'clk_b', 0.5, 1.0, 'minimum, light load on clk')
nand('SET', 'run', 'clk', 'set_b', 0.5, 0.5, 'minimum, static latch')
nand('LATCH', 'set_b', 'run_held_b', 'run_held', 0.5, 0.5, 'minimum, static latch')
nand('LATCHB', 'run', 'run_held', 'run_held_b', 0.5, 0.5, 'minimum, static latch')
nand('REQUEST', 'clk_b', 'run_held', 'request', 1.0, 1.0, '1 um, drives two gates')
inv('REQUESTB', 'request', 'request_b', 0.5, 1.0, 'small, drives gate 1 only')

# cross-coupled gates
nor('GATE1', 'request_b', 'p2', 'gate1', 1.0, 3.0, 'PMOS 3 um, fast rise')
nor('GATE2', 'request', 'p1', 'gate2', 1.0, 2.0, 'PMOS 2 um in series, light load')

# 2-to-1 gap, slow only on the rise of gate1
mos('GAP1_1', 'MNGAP1_1', 'n', 'gap1_1', 'gate1', 'vss', 0.5, 0.56)
mos('GAP1_1', 'MPGAP1_1', 'p', 'gap1_1', 'gate1', 'vddd', 1.0, 0.13)
reason['GAP1_1'] = 'NMOS L 0.56 um delays the rise of p1'
mos('GAP1_2', 'MNGAP1_2', 'n', 'early', 'gap1_1', 'vss', 0.5, 0.13)
mos('GAP1_2', 'MPGAP1_2', 'p', 'early', 'gap1_1', 'vddd', 1.0, 0.56)
reason['GAP1_2'] = 'PMOS L 0.56 um delays the rise of p1'

# p1e lead, slow only on the fall of late
mos('LEAD_1', 'MNLEAD_1', 'n', 'lead_1', 'early', 'vss', 0.5, 0.13)
mos('LEAD_1', 'MPLEAD_1', 'p', 'lead_1', 'early', 'vddd', 1.0, 0.8)
reason['LEAD_1'] = 'PMOS L 0.8 um sets the 0.5 ns p1e lead'
mos('LEAD_2', 'MNLEAD_2', 'n', 'late', 'lead_1', 'vss', 0.5, 0.8)
mos('LEAD_2', 'MPLEAD_2', 'p', 'late', 'lead_1', 'vddd', 1.0, 0.13)
reason['LEAD_2'] = 'NMOS L 0.8 um sets the 0.5 ns p1e lead'

# 1-to-2 gap
prev = 'gate2'
for k in range(6):
    nxt = 'phase2' if k == 5 else f'gap2_{k+1}'
    gate = f'GAP2_{k+1}'
    mos(gate, 'MN' + gate, 'n', nxt, prev, 'vss', 0.5, 0.5 if k % 2 else 0.28)
    mos(gate, 'MP' + gate, 'p', nxt, prev, 'vddd', 1.0, 0.28 if k % 2 else 0.5)
    reason[gate] = 'L 0.28 um rise, 0.5 um fall'
    prev = nxt

# p1e and p1eb
nand('EARLY', 'early', 'late', 'p1e_b', 1.0, 1.0, '1 um, light load')
inv('P1E', 'p1e_b', 'p1e', 3.5, 8.5, '0.3 ns edges on 0.25 pF')
inv('P1EB_1', 'p1e_b', 'p1eb_pre', 0.8, 1.6, 'sized to align p1eb with p1e')
inv('P1EB', 'p1eb_pre', 'p1eb', 1.5, 3.0, '0.3 ns edges on 0.05 pF')

# p1 and p1b
inv('P1_1', 'late', 'p1_pre', 1.4, 2.8, 'kept small to align p1 with p1b')
inv('P1', 'p1_pre', 'p1', 10.0, 23.0, '0.3 ns edges on 0.8 pF')
inv('P1B_1', 'late', 'p1b_pre1', 1.3, 2.0, 'taper into the p1b driver')
inv('P1B_2', 'p1b_pre1', 'p1b_pre2', 5.0, 13.0, 'wide PMOS aligns the fall of p1b with p1')
inv('P1B', 'p1b_pre2', 'p1b', 20.0, 41.0, '0.3 ns edges on 1.5 pF')

# p2 and p2b
inv('P2_1', 'phase2', 'p2_pre', 1.1, 2.2, 'kept small to align p2 with p2b')
inv('P2', 'p2_pre', 'p2', 4.0, 9.5, '0.3 ns edges on 0.3 pF')
inv('P2B_1', 'phase2', 'p2b_pre1', 1.0, 2.0, 'taper into the p2b driver')
inv('P2B_2', 'p2b_pre1', 'p2b_pre2', 3.0, 8.0, 'wide PMOS aligns the fall of p2b with p2')
inv('P2B', 'p2b_pre2', 'p2b', 9.0, 18.0, '0.3 ns edges on 0.6 pF')

# wire estimates
for o in ['p1', 'p1b', 'p1e', 'p1eb', 'p2', 'p2b']:
    caps.append(('CW' + o.upper(), o, '20f'))
for o in ['gate1', 'gate2', 'late', 'phase2', 'p1e_b', 'request', 'request_b']:
    caps.append(('CW' + o.upper(), o, '3f'))

def fingers(w):
    return max(1, math.ceil(w / 5.0 - 1e-9))

def spice():
    out = ['.subckt clkgen clk run p1 p1b p1e p1eb p2 p2b vddd vss']
    for (n, k, d, g, s, w, l, gate) in dev:
        ng = fingers(w)
        a_s, a_d, p_s, p_d = areas(w, ng)
        b = 'vss' if k == 'n' else 'vddd'
        out.append(f'X{n} {d} {g} {s} {b} sg13_lv_{k}mos w={w:g}u l={l:g}u ng={ng} m=1 '
                   f'as={a_s:.4g}p ad={a_d:.4g}p ps={p_s:.4g}u pd={p_d:.4g}u')
    for (n, a, v) in caps:
        out.append(f'X{n} {a} vss cparasitic C={v}')
    out.append('.ends clkgen')
    return '\n'.join(out) + '\n'

if __name__ == '__main__':
    open('final_proto.spice', 'w').write(spice())
    print(len(dev), 'devices')
