"""GDSII (python3 stdlib only): the one reader of the project's GDS files and the few edits the
retargeter's GDS post-step makes (versatrack/writers/gds_post.py).

  records(data)          (offset, length, record type) of every record; a length under 4 (the
                         zero padding after ENDLIB) ends the stream
  real8(b)               an 8-byte excess-64 real
  db_unit_m(data)        metres per database unit (UNITS)
  structures(data)       {name: (start, end)} byte ranges BGNSTR..ENDSTR inclusive
  elements(data)         every BOUNDARY, PATH, BOX, TEXT and SREF: dicts with structure, kind,
                         layer, dt (datatype, texttype or boxtype), xy [(x, y)], str
  read(path, name=None)  {'unit_um': um per database unit, 'shapes': [(layer, dtype, xy)] of the
                         boundaries and boxes, 'texts': [(layer, texttype, x, y, string)]} of the
                         structure NAME, or of every structure (paths and references left out)
  fix_dates(data)        every BGNLIB/BGNSTR date set to 2000-01-01 00:00:00 (reproducible files)
  boundary(layer, dtype, x1, y1, x2, y2)   a rectangle's BOUNDARY element
  add_to_structure(data, name, extra)      elements added at the end of a structure
usage: python3 -m versatrack.io.gds GDS drawn LAYER/DT ...   prints 1 when a boundary or path lies
                                                             on one of them, else 0"""
import struct
import sys

BGNLIB, UNITS, BGNSTR, STRNAME, ENDSTR = 0x01, 0x03, 0x05, 0x06, 0x07
BOUNDARY, PATH, SREF, LAYER, DATATYPE, XY, ENDEL = 0x08, 0x09, 0x0A, 0x0D, 0x0E, 0x10, 0x11
TEXT, TEXTTYPE, STRING, BOX, BOXTYPE = 0x0C, 0x16, 0x19, 0x2D, 0x2E


def records(data):
    """Yield (offset, length, rtype) of every record."""
    i = 0
    while i + 4 <= len(data):
        n, t = struct.unpack(">HB", data[i:i + 3])
        if n < 4:
            break
        yield i, n, t
        i += n


def real8(b):
    """GDSII 8-byte excess-64 real."""
    sign = -1 if b[0] & 0x80 else 1
    exp = (b[0] & 0x7F) - 64
    mant = int.from_bytes(b[1:8], "big") / float(1 << 56)
    return sign * mant * 16.0 ** exp


def db_unit_m(data):
    for off, n, t in records(data):
        if t == UNITS:
            return real8(data[off + 12:off + 20])
    raise ValueError("no UNITS record")


def structures(data):
    """{name: (start, end)} byte ranges BGNSTR..ENDSTR inclusive."""
    out, start, name = {}, None, None
    for off, n, t in records(data):
        if t == BGNSTR:
            start = off
        elif t == STRNAME:
            name = data[off + 4:off + n].rstrip(b"\0").decode()
        elif t == ENDSTR:
            out[name] = (start, off + n)
    return out


def elements(data):
    """Every BOUNDARY, PATH, BOX, TEXT and SREF element, in file order."""
    cur = el = None
    for off, n, t in records(data):
        body = data[off + 4:off + n]
        if t == STRNAME:
            cur = body.rstrip(b"\0").decode()
        elif t in (BOUNDARY, PATH, BOX, TEXT, SREF):
            el = {"structure": cur, "kind": t, "layer": None, "dt": 0, "xy": [], "str": None}
        elif el is None:
            continue
        elif t == LAYER:
            el["layer"] = struct.unpack(">h", body)[0]
        elif t in (DATATYPE, TEXTTYPE, BOXTYPE):
            el["dt"] = struct.unpack(">h", body)[0]
        elif t == XY:
            v = struct.unpack(">%di" % (len(body) // 4), body)
            el["xy"] = list(zip(v[0::2], v[1::2]))
        elif t == STRING:
            el["str"] = body.rstrip(b"\0").decode()
        elif t == ENDEL:
            yield el
            el = None


def read(path, struct_name=None):
    """{'unit_um': um per database unit, 'shapes': [(layer, dtype, [(x,y),...])],
        'texts': [(layer, texttype, x, y, string)]} of the named structure (or of all)."""
    data = open(path, "rb").read()
    out = {"unit_um": db_unit_m(data) * 1e6, "shapes": [], "texts": []}
    for el in elements(data):
        if struct_name not in (None, el["structure"]):
            continue
        if el["kind"] == TEXT:
            x, y = el["xy"][0]
            out["texts"].append((el["layer"], el["dt"], x, y, el["str"]))
        elif el["kind"] in (BOUNDARY, BOX):
            out["shapes"].append((el["layer"], el["dt"], el["xy"]))
    return out


def fix_dates(data):
    """Every BGNLIB/BGNSTR date to 2000-01-01 00:00:00 (reproducible files)."""
    d = bytearray(data)
    fixed = struct.pack(">12h", 100, 1, 1, 0, 0, 0, 100, 1, 1, 0, 0, 0)
    for off, n, t in records(d):
        if t in (BGNLIB, BGNSTR) and n == 28:
            d[off + 4:off + 28] = fixed
    return bytes(d)


def boundary(layer, dtype, x1, y1, x2, y2):
    pts = [x1, y1, x2, y1, x2, y2, x1, y2, x1, y1]
    return (struct.pack(">HH", 4, 0x0800)
            + struct.pack(">HHh", 6, 0x0D02, layer)
            + struct.pack(">HHh", 6, 0x0E02, dtype)
            + struct.pack(">HH", 4 + 4 * len(pts), 0x1003) + struct.pack(">%di" % len(pts), *pts)
            + struct.pack(">HH", 4, 0x1100))


def add_to_structure(data, name, extra):
    s, e = structures(data)[name]
    endstr = e - 4
    return data[:endstr] + extra + data[endstr:]


def main(argv):
    if len(argv) < 3 or argv[1] != "drawn":
        raise SystemExit(__doc__)
    want = {tuple(int(v) for v in a.split("/")) for a in argv[2:]}
    data = open(argv[0], "rb").read()
    hit = any(el["kind"] in (BOUNDARY, PATH) and (el["layer"], el["dt"]) in want for el in elements(data))
    print(1 if hit else 0)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
