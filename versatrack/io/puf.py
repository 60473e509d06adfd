"""The identity cells' netlists (template kind puf, pufsa_x1), python3 stdlib only: the input
devices of the sense amplifier found from the netlist's connections, not its names
(find_input), and the copies with an offset source on the sn side's input gate that the
sign-off's bench (versatrack/signoff/pufsim.py), the characterizer (versatrack/char/vchar.py)
and the independent checks (versatrack/checks) simulate: inject (a series source inside the
subcircuit, port INJ) and gate_port (that gate made a port).

How the device is found: the nets are joined through the extraction's resistors; xn is the
net that the nfet gated by rn joins to sn; the input device is the VPWR-gated nfet with one
terminal on xn whose other terminal is not yn (the leaker joins xn and yn).  A positive
offset raises the device's gate above VPWR: the sn side discharges faster, as it would if
its threshold were lower by that much, which is what a mismatch of the pair is."""
from versatrack.io import spice
from versatrack.io.nets import Nets


class PufError(Exception):
    pass


def _base(node):
    return node.split(".")[0]


def find_input(ports, body):
    """(device name of the sn-side input, of the rn-side input, nets) from the netlist's
    connections (module doc).  body: token lists of the subcircuit."""
    nets = Nets()
    for tok in body:
        if tok[0][0] in "Rr":
            nets.union(tok[1], tok[2])
    named = {}
    for tok in body:
        if tok[0][0] in "Xx":
            for n in spice.device(tok)[0][:4]:
                named.setdefault(nets.find(n), set()).add(_base(n))

    def net(name):
        roots = {r for r, names in named.items() if name in names}
        if len(roots) != 1:
            raise PufError("net %s: %d nets of the netlist carry its name (label it in the layout)" % (name, len(roots)))
        return roots.pop()
    sn, rn, vpwr = net("sn"), net("rn"), net("VPWR")
    fets = []
    for tok in body:
        if tok[0][0] not in "Xx":
            continue
        args, _ = spice.device(tok)
        if len(args) < 5:
            continue
        d, g, s = (nets.find(x) for x in args[:3])
        fets.append((tok[0], args[4], d, g, s, args[1]))
    nfets = [f for f in fets if "nfet" in f[1]]

    def other(gate, term):
        got = {(f[4] if f[2] == term else f[2]) for f in nfets if f[3] == gate and term in (f[2], f[4])}
        if len(got) != 1:
            raise PufError("%d nfets gated by one sense node with the other on a terminal" % len(got))
        return got.pop()
    xn, yn = other(rn, sn), other(sn, rn)
    ins = {}
    for side, mine, theirs in (("sn", xn, yn), ("rn", yn, xn)):
        got = [f for f in nfets if f[3] == vpwr and mine in (f[2], f[4]) and theirs not in (f[2], f[4])]
        if len(got) != 1:
            raise PufError("%d VPWR-gated nfets on the %s side's node (expected the one input device)" % (len(got), side))
        ins[side] = got[0]
    return ins["sn"][0], ins["rn"][0], {"xn": xn, "yn": yn}


def inject(netlist, sub, out):
    """Write the injected copy of SUB (subcircuit SUB_inj, ports + INJ) to OUT; returns
    (device injected, the other input device)."""
    ports, body = spice.subckt(netlist, sub)
    dev, other, _ = find_input(ports, body)
    lines = ["* %s_inj: %s extracted, with an offset source on the gate of %s (the sn side's input"
             % (sub, sub, dev),
             "* device; the rn side's is %s): Einj inj_g <gate> INJ 0 1 (versatrack/io/puf.py)" % other,
             ".subckt %s_inj %s INJ" % (sub, " ".join(ports))]
    for tok in body:
        if tok[0] == dev:
            args, _ = spice.device(tok)
            gate = args[1]
            tok = [tok[0], tok[1], "inj_g"] + tok[3:]
            lines.append(" ".join(tok))
            lines.append("Einj inj_g %s INJ 0 1" % gate)
        else:
            lines.append(" ".join(tok))
    lines.append(".ends")
    with open(out, "w") as f:
        f.write("\n".join(lines) + "\n")
    return dev, other


def gate_port(netlist, sub, out, name, port):
    """Write a copy of SUB named NAME whose sn-side input device's gate is the added port PORT
    (the characterizer drives it at VPWR plus the offset: versatrack/char/vchar.py); returns
    (device, the other input device).  The device is found as for inject()."""
    ports, body = spice.subckt(netlist, sub)
    dev, other, _ = find_input(ports, body)
    lines = ["* %s: %s extracted, the gate of %s (the sn side's input device; the rn side's is %s)"
             % (name, sub, dev, other),
             "* made the port %s (versatrack/io/puf.py gate_port)" % port,
             ".subckt %s %s %s" % (name, " ".join(ports), port)]
    for tok in body:
        if tok[0] == dev:
            tok = [tok[0], tok[1], port] + tok[3:]
        lines.append(" ".join(tok))
    lines.append(".ends")
    with open(out, "w") as f:
        f.write("\n".join(lines) + "\n")
    return dev, other
