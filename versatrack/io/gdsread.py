"""Minimal GDSII reader (python3 stdlib only): boundaries, boxes and texts of one structure."""
import struct


def _real8(b):
    sign = -1 if b[0] & 0x80 else 1
    exp = (b[0] & 0x7F) - 64
    mant = int.from_bytes(b[1:8], "big") / float(1 << 56)
    return sign * mant * 16.0 ** exp


def records(data):
    i = 0
    while i + 4 <= len(data):
        n, rt, dt = struct.unpack(">HBB", data[i:i + 4])
        if n < 4:
            break
        yield rt, dt, data[i + 4:i + n]
        i += n


def read(path, struct_name=None):
    """{'unit_um': um per database unit, 'shapes': [(layer, dtype, [(x,y),...])],
        'texts': [(layer, texttype, x, y, string)]} of the named (or first) structure."""
    data = open(path, "rb").read()
    out = {"shapes": [], "texts": [], "srefs": []}
    cur = None
    el = None
    for rt, dt, body in records(data):
        if rt == 0x03:  # UNITS
            out["unit_um"] = _real8(body[8:16]) * 1e6
        elif rt == 0x06:  # STRNAME
            cur = body.rstrip(b"\0").decode()
        elif rt in (0x08, 0x2D, 0x0C):  # BOUNDARY, BOX, TEXT
            el = {"kind": rt, "layer": None, "dt": 0, "xy": [], "str": None}
        elif rt == 0x0A:  # SREF
            el = {"kind": rt}
        elif el is not None and rt == 0x0D:
            el["layer"] = struct.unpack(">h", body)[0]
        elif el is not None and rt in (0x0E, 0x16, 0x2E):  # DATATYPE, TEXTTYPE, BOXTYPE
            el["dt"] = struct.unpack(">h", body)[0]
        elif el is not None and rt == 0x10:
            v = struct.unpack(">%di" % (len(body) // 4), body)
            el["xy"] = list(zip(v[0::2], v[1::2]))
        elif el is not None and rt == 0x19:
            el["str"] = body.rstrip(b"\0").decode()
        elif rt == 0x11 and el is not None:  # ENDEL
            if struct_name in (None, cur) and el["kind"] != 0x0A:
                if el["kind"] == 0x0C:
                    x, y = el["xy"][0]
                    out["texts"].append((el["layer"], el["dt"], x, y, el["str"]))
                else:
                    out["shapes"].append((el["layer"], el["dt"], el["xy"]))
            el = None
    return out
