#!/usr/bin/env python3
"""Structural Verilog of the proof block for one template and cell list.

usage: python3 -m versatrack.writers.gen_block T LEFDIR OUT.v CELL...      (CELL: short names, e.g. inv_x1)

Every cell of the list gets a role from its name (ROLES below); the pins of each
cell are read from its LEF and checked against the role, so a renamed pin stops
the generator with a message instead of giving a block that fails later.  Cells
of role `phys` (tap, fill, decap) are not instantiated here: the flow inserts them.

The block is an N-bit shift register / LFSR.  State bit i is
  * the Q of a flip-flop when the list has flip-flops (types assigned round-robin,
    the scan flip-flop on bit 0 with SCD/SCE/RESET_B from ports), or
  * the input port s_in[i] when it has none; the next-state value nx[i] then leaves
    through s_out[i] instead of entering a D pin.      <-- the flip-flop slot
The next-state logic between the bits uses every combinational cell: xor2 for the
LFSR feedback, tiehi/tielo on real xor inputs, buffers, and inverter pairs that
chain each inverter type into the next.

Identity cells (role `puf`, pins CLK, Q, Q_N: pufsa_x1, docs/pufsa_x1.md) are read as a
user's design reads identity bits: ID_BITS instances of each, every one clocked by the block
clock `clk` (each rising edge reads the bit again); the Q of identity bit k is mixed into
the LFSR's next state, nx[j] = xor2(stage output of bit j, id k) for the bits
j = N-1, N-1-STRIDE, ... (an xor2 of its own each, so the register's sequence depends on
the die's identity), and its Q_N leaves on the port id_n<k>, the identity word read out.
With no xor2 in the list, Q leaves on the port id<k> instead.  A list with identity cells
and no flip-flop still gets the clock port.
"""
import re, sys, os

from versatrack.io import lef

# role: (name pattern, required input pins, required output pins)
ROLES = [
    ('phys',  r'^(tap|fill\d*|decap\d*)$', (), ()),
    ('tiehi', r'^tiehi', (), ('HI',)),
    ('tielo', r'^tielo', (), ('LO',)),
    ('inv',   r'^inv_',  ('A',), ('Y',)),
    ('buf',   r'^buf_',  ('A',), ('X',)),
    ('xor2',  r'^xor2_', ('A', 'B'), ('X',)),
    ('sdff',  r'^saffscan', ('CLK', 'D', 'SCD', 'SCE'), ('Q',)),
    ('dff',   r'^(saff|dff)', ('CLK', 'D'), ('Q',)),
    ('puf',   r'^puf', ('CLK',), ('Q', 'Q_N')),
]
N_MIN = 16   # state bits (at least one per flip-flop type)
ID_BITS = 4  # identity bits per identity cell type
STRIDE = 4   # state bits between two bits that mix in an identity bit


_LEFS = {}


def lef_pins(lefdir, macro):
    """{pin: (DIRECTION, USE)} of MACRO (INOUT and SIGNAL where not stated), from LEFDIR/MACRO.lef
    or else the first LEF of LEFDIR (by name) that has it."""
    for f in [os.path.join(lefdir, macro + '.lef')] + sorted(
            os.path.join(lefdir, x) for x in os.listdir(lefdir) if x.endswith('.lef')):
        if f not in _LEFS and os.path.exists(f):
            _LEFS[f] = lef.read(f).macros
        if macro in _LEFS.get(f, {}):
            return {p.name: (p.direction or 'INOUT', p.use or 'SIGNAL') for p in _LEFS[f][macro].pins.values()}
    sys.exit(f'gen_block: no LEF with MACRO {macro} in {lefdir}')


def main():
    if len(sys.argv) < 5:
        sys.exit(__doc__)
    T, lefdir, out, cells = sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4:]
    lib = f'vtr_{T}'
    by = {r[0]: [] for r in ROLES}
    pins = {}
    for c in cells:
        for role, pat, ins, outs in ROLES:
            if re.search(pat, c):
                break
        else:
            sys.exit(f'gen_block: cell {c} has no role in flow/gen_block.py ROLES: add one')
        m = f'{lib}__{c}'
        p = lef_pins(lefdir, m)
        sig = {k for k, (d, u) in p.items() if u not in ('POWER', 'GROUND')}
        miss = [x for x in ins + outs if x not in sig]
        if miss:
            sys.exit(f'gen_block: {m} (role {role}) lacks pins {miss}; LEF pins {sorted(sig)}')
        pins[m] = p
        by[role].append(m)
    if not by['inv']:
        sys.exit('gen_block: the cell list has no inverter')
    # a list without buf/xor2/tie cells (a trial subset) still gives a block: the
    # missing stages are skipped or made of inverters
    flops = by['sdff'] + by['dff']
    N = max(N_MIN, len(flops))
    top = f'{lib}_blk'
    insts, wires, ports = [], set(), []
    cnt = {}

    def inst(master, conns):
        r = master.split('__')[1]
        cnt[r] = cnt.get(r, 0) + 1
        name = f'u_{r}_{cnt[r]}'
        insts.append(f'  {master} {name} (' + ', '.join(f'.{k}({v})' for k, v in conns.items()) + ');')
        for v in conns.values():
            if not v.startswith("1'b") and not re.match(r'^(clk|rst_n|scan_en|scan_in|s_in|s_out|y|yhi|ylo)\b|^(q_n|id_n|id)\d', v):
                wires.add(v)
        return name

    def outpin(m):
        return next(k for k, (d, u) in pins[m].items() if d == 'OUTPUT' and u not in ('POWER', 'GROUND'))

    s = [f's{i}' if flops else f's_in[{i}]' for i in range(N)]
    nx = [f'nx{i}' if flops else f's_out[{i}]' for i in range(N)]
    # ---- next-state logic: a list of (kind, ...) stages, each cell type at least once
    cyc = {'inv': 0, 'buf': 0, 'xor2': 0}

    def pick(kind):
        lst = by[kind]; m = lst[cyc[kind] % len(lst)]; cyc[kind] += 1; return m

    # identity bits: (cell, Q net, state bit whose next state mixes it in or None)
    ids = [(m, f'idq{k}', None) for k, m in enumerate(x for x in by['puf'] for _ in range(ID_BITS))]
    if by['xor2']:
        if len(ids) > (N - 1 + STRIDE - 1) // STRIDE:
            sys.exit(f'gen_block: {len(ids)} identity bits, more than the {N} state bits mix in at stride {STRIDE}')
        ids = [(m, q, N - 1 - STRIDE * k) for k, (m, q, _) in enumerate(ids)]
    mix = {j: q for m, q, j in ids if j is not None}

    def stage(i, kind):
        src, dst = s[i - 1], nx[i]
        if i in mix:
            # the stage's output and identity bit q into nx[i] (an xor2 of its own)
            dst = f'pm{i}'
            m = pick('xor2'); inst(m, {'A': dst, 'B': mix[i], 'X': nx[i]})
        if kind == 'buf' and not by['buf']:
            kind = 'invpair'
        if kind in ('tiehi', 'tielo') and by[kind] and not by['xor2']:
            t = by[kind][0]; tn = f't{i}'
            inst(t, {outpin(t): tn}); ports.append(f'output y{kind[3:]}')
            m = pick('inv'); inst(m, {'A': tn, 'Y': f'y{kind[3:]}'})
            kind = 'invpair'
        elif kind in ('tiehi', 'tielo') and not by[kind]:
            kind = 'invpair'
        if kind == 'buf':
            m = pick('buf'); inst(m, {'A': src, outpin(m): dst})
        elif kind == 'invpair':
            m1 = pick('inv'); m2 = pick('inv'); mid = f'ni{i}'
            inst(m1, {'A': src, 'Y': mid}); inst(m2, {'A': mid, 'Y': dst})
        elif kind in ('tiehi', 'tielo'):
            t = by[kind][0]; tn = f't{i}'
            inst(t, {outpin(t): tn})
            m = pick('xor2'); inst(m, {'A': src, 'B': tn, 'X': dst})
    # bit 0: LFSR feedback x^16 + x^14 + x^13 + x^11 + 1 style taps from the last bits
    if by['xor2']:
        fb = f'fb0'
        inst(pick('xor2'), {'A': s[N - 1], 'B': s[N - 3], 'X': fb})
        m = pick('xor2'); inst(m, {'A': fb, 'B': s[N - 4], 'X': nx[0]})
    else:
        m = pick('inv'); inst(m, {'A': s[N - 1], 'Y': nx[0]})
    plan = ['tiehi', 'tielo'] + ['invpair'] * max(1, (len(by['inv']) + 1) // 2) + ['buf'] * len(by['buf'])
    rest = ['invpair', 'buf']
    for i in range(1, N):
        stage(i, plan[i - 1] if i - 1 < len(plan) else rest[i % 2])
    # ---- state: flip-flops, or the slot (ports) until they exist
    extra_ports = []
    if flops or ids:
        ports += ['input clk']
    if flops:
        # scan and reset ports only when a flip-flop has those pins (a port
        # without a load has no parasitics for STA to annotate)
        if any('SCD' in pins[f] for f in flops): ports += ['input scan_en', 'input scan_in']
        if any('RESET_B' in pins[f] for f in flops): ports += ['input rst_n']
        for i in range(N):
            f = flops[i % len(flops)]   # bit 0 gets the scan flip-flop when there is one
            c = {'CLK': 'clk', 'D': nx[i], 'Q': s[i]}
            p = pins[f]
            if 'SCD' in p: c.update({'SCD': 'scan_in', 'SCE': 'scan_en'})
            if 'RESET_B' in p: c['RESET_B'] = 'rst_n'
            if 'Q_N' in p: c['Q_N'] = f'q_n{i}'; ports.append(f'output q_n{i}')
            inst(f, c)
    else:
        ports += [f'input [{N-1}:0] s_in', f'output [{N-1}:0] s_out']
        insts.append('  // flip-flop slot: with flip-flops in the cell list, s_in[i] becomes the Q')
        insts.append('  // of flip-flop i and s_out[i] (nx[i]) its D (regenerate: make block T=...)')
    # identity bits: clocked by the block clock; Q into the next state (or a port), Q_N a port
    for k, (m, q, j) in enumerate(ids):
        if j is None:
            q = f'id{k}'; ports.append(f'output id{k}')
        ports.append(f'output id_n{k}')
        inst(m, {'CLK': 'clk', 'Q': q, 'Q_N': f'id_n{k}'})
    # the block output: the last bit through the largest inverter
    big = by['inv'][-1]
    ports.append('output y')
    inst(big, {'A': s[N - 1], 'Y': 'y'})
    for kind in ('inv', 'buf', 'xor2', 'tiehi', 'tielo', 'sdff', 'dff', 'puf'):
        for mm in by[kind]:
            r = mm.split('__')[1]
            if not cnt.get(r):
                sys.exit(f'gen_block: {mm} not instantiated (bug)')
    wires -= {x for x in s if x.startswith('s_in')}
    wl = sorted(wires, key=lambda w: (re.sub(r'\d+', '', w), int(re.sub(r'\D', '', w) or 0)))
    v = [f'// generated by flow/gen_block.py {T} ({" ".join(cells)}): do not edit',
         f'module {top} (', ',\n'.join('  ' + p for p in ports), ');']
    v += [f'  wire {w};' for w in wl] + insts + ['endmodule', '']
    tmp = out + '.tmp'
    open(tmp, 'w').write('\n'.join(v)); os.replace(tmp, out)
    print(f'gen_block {top}: {sum(cnt.values())} instances, {N} state bits, '
          f'flip-flops {len(flops)} ({" ".join(f.split("__")[1] for f in flops) or "none: slot"}), '
          f'identity bits {len(ids)}' + (f' (mixed into bits {" ".join(str(j) for j in sorted(mix))})' if mix else ''))


main()
