"""LEF (python3 stdlib only): the one reader of the project's LEF files, the cell LEFs Magic
writes (build/<T>/lef), the library LEF (views/<T>/<LIB>.lef), the kit's cell LEF and the kit's
technology LEFs (their SITE definitions).

Read line by line, one statement a line as Magic and the kit write them, keywords
case-sensitive.  A MACRO ends at `END <macro>`; a PIN at `END <pin>` or at OBS; a PORT and the
OBS block at a bare END.  LAYER sets the layer of the RECTs after it.  Outside a macro only SITE
definitions are read (SITE <name> ... END <name>); every other block is passed over.

  read(path), parse(text) -> Lef: .macros {name: Macro} and .sites {name: {KEY: [values]}},
                             both in file order (a name defined twice is an error)
  Macro: .name, .props {KEY: [values]} of its own statements (CLASS, FOREIGN, ORIGIN, SIZE,
         SYMMETRY, SITE, ...), .size (w, h) and .origin (x, y) in um or None, .cls ("CORE
         WELLTAP"), .site, .pins {name: Pin} in order, .obs [(layer, rect)], .shapes
         [(pin name or None for OBS, layer, rect)] in file order
  Pin:   .name, .props (DIRECTION, USE, SHAPE, ANTENNAGATEAREA, ...), .direction, .use (None when
         not stated), .rects [(layer, (x1, y1, x2, y2))] of its PORTs
usage: python3 -m versatrack.io.lef LEF size MACRO             width and height as written
       python3 -m versatrack.io.lef LEF macros                 one line per macro: name and CLASS
       python3 -m versatrack.io.lef LEF rect MACRO [--layer L] [PIN ...]
                                         the first RECT (file order) of those pins on that layer"""
import sys


class Pin:
    def __init__(self, name):
        self.name, self.props, self.rects = name, {}, []

    @property
    def direction(self):
        return self.props.get("DIRECTION", [None])[0]

    @property
    def use(self):
        return self.props.get("USE", [None])[0]


class Macro:
    def __init__(self, name):
        self.name, self.props, self.pins, self.obs, self.shapes = name, {}, {}, [], []

    def _pair(self, key, i, j):
        v = self.props.get(key)
        return (float(v[i]), float(v[j])) if v else None

    @property
    def size(self):
        return self._pair("SIZE", 0, 2)          # SIZE w BY h

    @property
    def origin(self):
        return self._pair("ORIGIN", 0, 1)

    @property
    def cls(self):
        return " ".join(self.props["CLASS"]) if "CLASS" in self.props else None

    @property
    def site(self):
        return self.props.get("SITE", [None])[0]


class Lef:
    def __init__(self):
        self.macros, self.sites = {}, {}


def _values(t):
    """The values of a statement (tokens after the keyword, without the closing ';')."""
    v = t[1:]
    if v and v[-1] == ";":
        v = v[:-1]
    elif v and v[-1].endswith(";"):
        v = v[:-1] + [v[-1][:-1]]
    return v


def parse(text, where="LEF"):
    lef = Lef()
    mac = pin = site = None
    port = obs = False
    layer = None
    for line in text.splitlines():
        t = line.split()
        if not t or t[0].startswith("#"):
            continue
        k = t[0]
        if mac is None:
            if k == "MACRO":
                if t[1] in lef.macros:
                    raise ValueError("%s: MACRO %s defined twice" % (where, t[1]))
                mac = lef.macros[t[1]] = Macro(t[1])
                pin, port, obs, layer = None, False, False, None
            elif site is None and k == "SITE" and len(t) == 2:
                if t[1] in lef.sites:
                    raise ValueError("%s: SITE %s defined twice" % (where, t[1]))
                site = t[1]
                lef.sites[site] = {}
            elif site is not None and k == "END":
                if t[1:] == [site]:
                    site = None
            elif site is not None:
                lef.sites[site][k] = _values(t)
            continue
        if k == "END":
            if pin is not None and t[1:] == [pin.name]:
                pin = None
            elif len(t) == 1:
                port = obs = False
            elif t[1:] == [mac.name]:
                mac = pin = None
            continue
        if k == "PIN" and not obs:
            pin = mac.pins[t[1]] = Pin(t[1])
            port, layer = False, None
        elif k == "OBS":
            pin, obs, layer = None, True, None
        elif k == "PORT" and pin is not None:
            port = True
        elif k == "LAYER":
            layer = _values(t)[0]
        elif k == "RECT":
            if pin is not None or obs:
                r = tuple(float(v) for v in _values(t)[:4])
                if pin is not None:
                    pin.rects.append((layer, r))
                else:
                    mac.obs.append((layer, r))
                mac.shapes.append((pin.name if pin is not None else None, layer, r))
        elif pin is not None:
            if not port:
                pin.props[k] = _values(t)
        elif not obs:
            mac.props[k] = _values(t)
    return lef


def read(path):
    with open(path) as f:
        return parse(f.read(), path)


def main(argv):
    if len(argv) < 2:
        raise SystemExit(__doc__)
    lef, what, args = read(argv[0]), argv[1], argv[2:]
    if what == "macros":
        for m in lef.macros.values():
            print(m.name, m.cls or "-")
        return 0
    if not args or args[0] not in lef.macros:
        print("lef: no MACRO %s in %s" % (args[0] if args else "(none named)", argv[0]), file=sys.stderr)
        return 1
    m = lef.macros[args[0]]
    if what == "size":
        if "SIZE" not in m.props:
            print("lef: MACRO %s has no SIZE" % m.name, file=sys.stderr)
            return 1
        v = m.props["SIZE"]
        print(v[0], v[2])
        return 0
    if what == "rect":
        layer, pins = None, args[1:]
        if pins[:1] == ["--layer"]:
            layer, pins = pins[1], pins[2:]
        for p, lay, r in m.shapes:
            if (not pins or p in pins) and (layer is None or lay == layer):
                print(" ".join(str(v) for v in r))
                return 0
        print("lef: no RECT of %s %s%s" % (m.name, " ".join(pins) or "(any pin or OBS)",
                                           " on " + layer if layer else ""), file=sys.stderr)
        return 1
    raise SystemExit(__doc__)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
