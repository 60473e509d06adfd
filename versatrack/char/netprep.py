"""Netlist and model preparation of the characterizer: the kit's model library (kit_lib) and
its trimmed copy (devices_of, trimmed_models), the canonical netlist (a fixed element order),
the reduced one the benches simulate (versatrack/char/rcreduce.py) and the DC copy for leakage
(dc_netlist).  python3 standard library only.  Used by versatrack/char/vchar.py main() and by
versatrack/char/ffbench.py (through versatrack/char/vchar.py: devices_of, trimmed_models)."""
import os

from versatrack.io import spice  # (netlists: subcircuits, logical lines)


def kit_lib():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("vchar: PDK_ROOT is not set (the folder that holds the sky130A kit)")
    return os.path.join(pdk, "sky130A", "libs.tech", "combined", "sky130.lib.spice")


def devices_of(netlists):
    """sky130_fd_pr__ subcircuits instantiated by the netlists."""
    import re
    dev = set()
    for n in netlists:
        dev |= set(re.findall(r"\bsky130_fd_pr__\w+", open(n).read()))
    return dev


def trimmed_models(sections, devices, outdir):
    """Copy of the kit's combined library sections with continuous/models_fet.spice
    (2 MB, every FET of the kit: about 95 % of the 3-7 s an ngspice start spends
    parsing models) cut down to the subcircuits the netlists instantiate, plus the
    ones those call.  Every other line of the sections is included unchanged, by
    absolute path; the kept subcircuits are copied byte for byte, so the models
    and the numbers are the kit's (checked: identical results; versatrack/checks/resim.py
    re-simulates with the full library).  Returns the path of the library file."""
    import hashlib
    import re
    kit = kit_lib()
    kdir = os.path.dirname(kit)
    fet = os.path.join(kdir, "continuous", "models_fet.spice")
    subs, order, top = {}, [], []
    with open(fet) as f:
        for name, lines in spice.blocks(list(f)):
            if name is None:
                top += lines
            else:
                subs[name] = lines
                order.append(name)
    keep, todo = set(), [d for d in devices if d in subs]
    while todo:
        d = todo.pop()
        if d in keep:
            continue
        keep.add(d)
        for line in subs[d]:
            t = line.split()
            if t and t[0][0] in "xX":
                todo += [w for w in t[1:] if w in subs and w not in keep]
    body = "".join(top) + "".join("".join(subs[n]) for n in order if n in keep)
    lines = open(kit).read().split("\n")
    out = ["* trimmed copy of %s made by char/vchar.py: models_fet.spice cut to %s" % (kit, " ".join(sorted(keep)))]
    for sec in sections:
        try:
            i = next(k for k, l in enumerate(lines) if l.split()[:2] == [".lib", sec])
        except StopIteration:
            raise RuntimeError("section %s not in %s" % (sec, kit))
        j = next(k for k in range(i, len(lines)) if lines[k].split()[:1] == [".endl"])
        for l in lines[i:j + 1]:
            t = l.split()
            if t and t[0].lower() == ".include":
                inc = t[1].strip("'\"")
                if inc == "continuous/models_fet.spice":
                    l = ".include %s" % "@FET@"
                else:
                    l = ".include %s" % os.path.join(kdir, inc)
            elif t and t[0].lower() in (".lib", ".endl") and t[1:2] != [sec]:
                raise RuntimeError("nested .lib in section %s of %s" % (sec, kit))
            out.append(l)
        out.append("")
    tag = hashlib.sha1(body.encode()).hexdigest()[:12]
    os.makedirs(outdir, exist_ok=True)
    fp = os.path.join(outdir, "models_fet_%s.spice" % tag)
    lp = os.path.join(outdir, "sky130_%s.lib.spice" % tag)
    for path, text in ((fp, body), (lp, "\n".join(out).replace("@FET@", fp) + "\n")):
        if not os.path.exists(path) or open(path).read() != text:
            with open(path + ".tmp", "w") as f:
                f.write(text)
            os.replace(path + ".tmp", path)
    return lp


def reduced_netlist(src, dst):
    """The characterization netlist: quick nodes and sub-ohm wire pieces of the
    extracted (canonical) netlist removed by versatrack/char/rcreduce.py, then put in the
    canonical order again.  Measured on saffscan_x1 at tt: clock-to-Q delay,
    transition and energy within 0.26 % of the full netlist, setup within 0.2 ps,
    half the CPU."""
    from versatrack.char import rcreduce
    red, n = rcreduce.reduce_text(spice.logical(spice.read(src)))
    tmp = dst + ".red"
    with open(tmp, "w") as f:
        f.write("\n".join(red) + "\n* rcreduce: %d nodes eliminated\n" % n)
    canonical_netlist(tmp, dst)
    os.remove(tmp)
    return dst


def canonical_netlist(src, dst):
    """Copy of a netlist with the element lines of every subcircuit in a fixed
    order (sorted by their text after the name, the two nodes of a resistor or
    capacitor in sorted order) and renamed in that order.
    Magic writes the same elements in a different order from run to run, and
    the order changes ngspice's matrix and with it energies and leakage in the
    6th digit; sorted, the same layout always gives the same numbers."""
    lines = spice.logical(spice.read(src))

    def key(l):
        kind, t = l[0].upper(), l.split()[1:]
        if kind in "RC" and len(t) >= 3:
            # a resistor or capacitor is the same element either way round; Magic writes
            # a coupling capacitor as "A B" in one run and "B A" in another
            t = sorted(t[:2]) + t[2:]
        return " ".join(t), kind

    def ordered(ports, body):
        count, new = {}, []
        for rest, kind in sorted(key(l) for l in body):
            count[kind] = count.get(kind, -1) + 1
            new.append("%s%d %s" % (kind, count[kind], rest))
        return new
    out = spice.map_bodies(lines, ordered)
    tmp = dst + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(out) + "\n")
    os.replace(tmp, dst)
    return dst


def dc_netlist(src, dst):
    """DC copy of a (canonical) netlist for leakage: the nodes joined by a
    resistor merged into one (named by a port where one is among them, else
    the smallest name) and the capacitors left out.  Reason: leakage currents
    (1e-15 .. 1e-11 A) drawn through milliohm extraction resistors are computed
    from node-voltage differences at the limit of double precision; on the R+C
    netlist the same elements in another order gave leakage 4 % apart (inv_x4)
    and changed the sign of the tie cells' (about 1e-14 A of noise).  At DC the
    capacitors carry nothing and the resistors (below 2 kohm) drop below a
    nanovolt at these currents."""
    out, parent = [], {}

    def find(x):
        while parent.get(x, x) != x:
            x = parent[x]
        return x
    lines = open(src).read().split("\n")
    i = 0
    while i < len(lines):
        t = lines[i].split()
        if not spice.header(t):
            if t and t[0][0] in "xXrRcCmM" and not t[0].startswith("."):
                raise RuntimeError("dc_netlist: element outside a subcircuit in %s: %s" % (src, lines[i]))
            out.append(lines[i])
            i += 1
            continue
        ports = spice.header(t)[1]
        j = i + 1
        while not spice.is_ends(lines[j].split()):
            j += 1
        body = lines[i + 1:j]
        parent.clear()
        rank = {p: k for k, p in enumerate(ports)}

        def better(a, b):
            ka = (0, rank[a]) if a in rank else (1, a)
            kb = (0, rank[b]) if b in rank else (1, b)
            return a if ka <= kb else b
        for l in body:
            u = l.split()
            if u and u[0][0] in "rR":
                a, b = find(u[1]), find(u[2])
                if a != b:
                    keep = better(a, b)
                    parent[a if keep == b else b] = keep
        out.append(lines[i])
        n = 0
        for l in body:
            u = l.split()
            if not u or u[0].startswith("*"):
                continue
            k = u[0][0].upper()
            if k in "RC":
                continue
            if k not in "XM":
                raise RuntimeError("dc_netlist: element %s not handled in %s" % (u[0], src))
            args = spice.device(u)[0]
            nodes, model = args[:-1], args[-1]
            rest = u[1 + len(args):]
            out.append(" ".join([u[0]] + [find(x) for x in nodes] + [model] + rest))
            n += 1
        out.append(lines[j])
        i = j + 1
    tmp = dst + ".tmp"
    with open(tmp, "w") as f:
        f.write("* DC copy (resistor-joined nodes merged, capacitors left out) of %s, char/vchar.py\n"
                % os.path.basename(src) + "\n".join(out) + "\n")
    os.replace(tmp, dst)
    return dst
