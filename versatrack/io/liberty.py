"""Small Liberty reader (python3 stdlib only), independent of versatrack/writers/libwrite.py.
parse(text) -> Group(kind, args, attrs{name: value}, complex[(name, args)], groups[]).
Boolean expressions (function, next_state, clear, when): parse_bool, bvars, beval, evaluate,
holds, tri and conjunction are the project's one reader of them (the characterizer's
next_state, the Liberty writer's `when`s, the checks)."""
import itertools
import re

_TOK = re.compile(r'"(?:\\.|[^"\\])*"|/\*.*?\*/|\\\n|[{}();:,]|[^\s{}();:,"]+', re.S)


class Group:
    def __init__(self, kind, args):
        self.kind, self.args = kind, args
        self.attrs, self.complex, self.groups = {}, [], []

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or (g.args and g.args[0] == name))]

    def __repr__(self):
        return "%s(%s)" % (self.kind, ",".join(self.args))


def _tokens(text):
    for t in _TOK.findall(text):
        if t.startswith("/*") or t == "\\\n":
            continue
        yield t


def parse(text):
    toks = list(_tokens(text))
    pos = 0

    def unq(t):
        return t[1:-1] if t.startswith('"') else t

    def group(kind, args):
        nonlocal pos
        g = Group(kind, args)
        while pos < len(toks):
            t = toks[pos]
            if t == "}":
                pos += 1
                return g
            name = t
            pos += 1
            if toks[pos] == ":":
                pos += 1
                val = []
                while toks[pos] != ";":
                    val.append(unq(toks[pos]))
                    pos += 1
                pos += 1
                g.attrs[name] = " ".join(val)
            elif toks[pos] == "(":
                pos += 1
                a = []
                while toks[pos] != ")":
                    if toks[pos] != ",":
                        a.append(unq(toks[pos]))
                    pos += 1
                pos += 1
                if pos < len(toks) and toks[pos] == "{":
                    pos += 1
                    g.groups.append(group(name, a))
                else:
                    if pos < len(toks) and toks[pos] == ";":
                        pos += 1
                    g.complex.append((name, a))
            else:
                raise ValueError("liberty: unexpected token %r after %r" % (toks[pos], name))
        return g
    top = group("root", [])
    return top.groups[0]


def numbers(s):
    return [float(x) for x in re.split(r"[,\s]+", s.strip()) if x]


def table(g):
    """(index_1, index_2 or None, values as list of rows) of a table group."""
    cx = {k: v for k, v in g.complex}
    i1 = numbers(cx["index_1"][0])
    i2 = numbers(cx["index_2"][0]) if "index_2" in cx else None
    rows = [numbers(r) for r in cx["values"]]
    if i2 is None and len(rows) == 1:
        rows = rows[0]
    return i1, i2, rows


def interp(tab, x, y):
    """Bilinear interpolation (extrapolation at the edges) of a 2-D table."""
    i1, i2, v = tab

    def seg(ix, val):
        k = 0
        while k < len(ix) - 2 and val > ix[k + 1]:
            k += 1
        return k, (val - ix[k]) / (ix[k + 1] - ix[k])
    a, fa = seg(i1, x)
    b, fb = seg(i2, y)
    v00, v01, v10, v11 = v[a][b], v[a][b + 1], v[a + 1][b], v[a + 1][b + 1]
    return (v00 * (1 - fa) * (1 - fb) + v01 * (1 - fa) * fb + v10 * fa * (1 - fb) + v11 * fa * fb)


def full_ramp(lib, slew, edge="rise"):
    """0-100 % time of a linear edge whose table slew is `slew`, by the library's own
    slew_lower/upper_threshold_pct_<edge> and slew_derate_from_library (group `lib`)."""
    lo = float(lib.attrs["slew_lower_threshold_pct_%s" % edge])
    hi = float(lib.attrs["slew_upper_threshold_pct_%s" % edge])
    derate = float(lib.attrs.get("slew_derate_from_library", 1))
    return slew / derate / ((hi - lo) / 100.0)


# ---- Liberty boolean expressions (function, next_state, clear, when): the one reader
_BTOK = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_\[\]\.]*|[01]|[!'&*|+^()]|\S)")


def parse_bool(s):
    """Liberty function syntax -> AST. Precedence: ' and !, then ^, then & * and
    space, then | +."""
    toks = _BTOK.findall(s)
    pos = [0]

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else None

    def take():
        pos[0] += 1
        return toks[pos[0] - 1]

    def primary():
        t = take() if peek() is not None else None
        if t == "(":
            e = orx()
            if take() != ")":
                raise ValueError("missing ) in %r" % s)
        elif t == "!":
            return ("not", primary())
        elif t in ("0", "1"):
            e = ("const", t == "1")
        elif t is not None and re.match(r"[A-Za-z_]", t):
            e = ("var", t)
        else:
            raise ValueError("bad token %r in %r" % (t, s))
        while peek() == "'":
            take()
            e = ("not", e)
        return e

    def xorx():
        e = primary()
        while peek() == "^":
            take()
            e = ("xor", e, primary())
        return e

    def andx():
        e = xorx()
        while True:
            t = peek()
            if t in ("&", "*"):
                take()
                e = ("and", e, xorx())
            elif t is not None and (t in ("(", "!", "0", "1") or re.match(r"[A-Za-z_]", t)):
                e = ("and", e, xorx())          # implicit AND by a space
            else:
                return e

    def orx():
        e = andx()
        while peek() in ("|", "+"):
            take()
            e = ("or", e, andx())
        return e
    e = orx()
    if peek() is not None:
        raise ValueError("trailing %r in %r" % (peek(), s))
    return e


def bvars(e, acc=None):
    acc = set() if acc is None else acc
    if e[0] == "var":
        acc.add(e[1])
    for x in e[1:]:
        if isinstance(x, tuple):
            bvars(x, acc)
    return acc


def beval(e, env):
    k = e[0]
    if k == "var":
        return env[e[1]]
    if k == "const":
        return e[1]
    if k == "not":
        return not beval(e[1], env)
    a, b = beval(e[1], env), beval(e[2], env)
    return {"and": a and b, "or": a or b, "xor": a != b}[k]


def evaluate(expr, env):
    """Value of a Liberty boolean expression; env maps every variable to 0/1 or a bool."""
    return beval(parse_bool(expr), {k: bool(v) for k, v in env.items()})


def holds(expr, env):
    """Whether a Liberty boolean expression is true in env: False where env does not give
    every variable of it."""
    e = parse_bool(expr)
    return bvars(e) <= set(env) and beval(e, {k: bool(v) for k, v in env.items()})


def tri(e, env):
    """Three-valued value of a parsed expression: True, False or None (unknown) where the
    variables env does not give decide it."""
    k = e[0]
    if k == "var":
        return env.get(e[1])
    if k == "const":
        return e[1]
    if k == "not":
        v = tri(e[1], env)
        return None if v is None else not v
    a, b = tri(e[1], env), tri(e[2], env)
    if k == "and":
        return False if False in (a, b) else (None if None in (a, b) else True)
    if k == "or":
        return True if True in (a, b) else (None if None in (a, b) else False)
    return None if None in (a, b) else a != b


def conjunction(s):
    """A `when` as {variable: polarity (bool)} in the order written, where it is a conjunction
    of literals ("!CLK&D", "!!A" is A); None for any other expression, for A&!A and for text
    that does not parse."""
    try:
        e = parse_bool(s)
    except ValueError:
        return None
    lits = {}

    def walk(x):
        if x[0] == "and":
            return walk(x[1]) and walk(x[2])
        pol = True
        while x[0] == "not":
            pol, x = not pol, x[1]
        if x[0] != "var":
            return False
        if lits.get(x[1], pol) != pol:
            return False            # A & !A
        lits[x[1]] = pol
        return True
    return lits if walk(e) else None


def interp1(ix, vals, x):
    """1-D linear interpolation with extrapolation, the segment rule of interp()."""
    if len(ix) == 1:
        return vals[0]
    k = 0
    while k < len(ix) - 2 and x > ix[k + 1]:
        k += 1
    f = (x - ix[k]) / (ix[k + 1] - ix[k])
    return vals[k] * (1 - f) + vals[k + 1] * f


class LibertyError(Exception):
    """A Liberty that does not hold what its reader asks for (a cell without a pin, a flip-flop
    whose data pin decides next_state in no state)."""


def read(path, error=None):
    """The library group of a Liberty file: an ERROR (the caller's class, else LibertyError)
    where the file cannot be read, does not parse, or does not begin with a `library` group."""
    error = error or LibertyError
    try:
        text = open(path).read()
    except OSError as e:
        raise error("cannot read %s: %s" % (path, e.strerror or e))
    try:
        lg = parse(text)
    except Exception as e:  # the parser's own errors: not a Liberty file
        raise error("%s does not parse (%s: %s)" % (path, type(e).__name__, e))
    if lg.kind != "library" or not lg.args:
        raise error("%s: the first group is %s, not a library" % (path, lg.kind))
    return lg


# ---------------------------------------------------------------- a flip-flop's description
def ff_of(cg):
    """Pins and function of a flip-flop cell group."""
    ff = cg.find("ff")[0]
    pins = {p.args[0]: p for p in cg.find("pin")}
    clk = [n for n, p in pins.items() if p.attrs.get("clock") == "true"][0]
    ins = [n for n, p in pins.items() if p.attrs.get("direction") == "input"]
    outs = [n for n, p in pins.items() if p.attrs.get("direction") == "output"]
    iq = ff.args[0]
    q = [n for n in outs if pins[n].attrs.get("function", "").replace("(", "").replace(")", "").strip() == iq][0]
    return dict(cell=cg.args[0], pins=pins, clk=clk, ins=ins, outs=outs, q=q, ns=ff.attrs["next_state"],
                clear=ff.attrs.get("clear", "0"), preset=ff.attrs.get("preset", "0"))


def constrained_pins(cg, clk):
    """Pins with a setup_rising or hold_rising group related to CLK, in Liberty order."""
    return [p.args[0] for p in cg.find("pin")
            if any(t.attrs.get("timing_type") in ("setup_rising", "hold_rising") and t.attrs.get("related_pin") == clk
                   for t in p.find("timing"))]


def states_of(f, pin):
    """Every assignment of the other inputs (clock and pin excluded), clear and preset
    inactive, in which `pin` decides next_state, in the order of itertools.product."""
    others = [n for n in f["ins"] if n not in (f["clk"], pin)]
    out = []
    for vals in itertools.product((0, 1), repeat=len(others)):
        env = dict(zip(others, vals))
        if evaluate(f["clear"], env) or evaluate(f["preset"], env):
            continue
        if evaluate(f["ns"], dict(env, **{pin: 0})) != evaluate(f["ns"], dict(env, **{pin: 1})):
            out.append(env)
    if not out:
        raise LibertyError("%s: no state of the other inputs makes %s decide %s" % (f["cell"], pin, f["ns"]))
    return out


def cell_info(lg, cg, pin=None):
    """A flip-flop's pins for the benches (conscheck, energycheck): clk, d (the
    constrained pin `pin`, default D, else the first next_state variable), ns, side (the
    first state of the other inputs in which d decides next_state), q, outs, ins."""
    f = ff_of(cg)
    d = pin or ("D" if "D" in f["pins"] else sorted(bvars(parse_bool(f["ns"])))[0])
    if d not in f["pins"]:
        raise LibertyError("%s has no pin %s" % (cg.args[0], d))
    return dict(clk=f["clk"], d=d, ns=f["ns"], side=states_of(f, d)[0], q=f["q"], outs=f["outs"], ins=f["ins"])
