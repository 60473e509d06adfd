"""Small GDSII record tools (standard library only): the retargeter's GDS
post-step and the sign-off's cell swap use them."""
import struct

BGNLIB, UNITS, BGNSTR, STRNAME, ENDSTR = 0x01, 0x03, 0x05, 0x06, 0x07
BOUNDARY, LAYER, DATATYPE, XY, ENDEL = 0x08, 0x0D, 0x0E, 0x10, 0x11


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


def add_to_structure(data, name, extra):
    s, e = structures(data)[name]
    endstr = e - 4
    return data[:endstr] + extra + data[endstr:]
