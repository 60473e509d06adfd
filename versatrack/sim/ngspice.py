"""Minimal ctypes binding to the shared ngspice library (python3 stdlib only).

One NgSpice object = one ngspice instance = one circuit per process (each new
circuit loaded into the same instance loads slower than the last, as measured
with ngspice-45).  The kit's .spiceinit settings (ngbehavior=hsa,
ng_nomodcheck) are issued as commands before the circuit is loaded."""
import ctypes
import ctypes.util
import os
import re

_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class NgError(Exception):
    pass


def find_lib():
    for cand in (os.environ.get("NGSPICE_LIBRARY_PATH"), "libngspice.so.0", "libngspice.so",
                 ctypes.util.find_library("ngspice")):
        if not cand:
            continue
        try:
            return ctypes.CDLL(cand)
        except OSError:
            continue
    raise NgError("libngspice not found (set NGSPICE_LIBRARY_PATH)")


class NgSpice:
    def __init__(self):
        self.lib = find_lib()
        self.out = []
        self.exited = False

        def on_char(s, i, p):
            self.out.append(s.decode(errors="replace"))
            return 0

        def on_stat(s, i, p):
            return 0

        def on_exit(status, unload, quit_, i, p):
            self.exited = True
            return 0
        self._cbs = (_CHAR(on_char), _STAT(on_stat), _EXIT(on_exit))
        self.lib.ngSpice_Init(self._cbs[0], self._cbs[1], self._cbs[2], None, None, None, None)
        self.cmd("set ngbehavior=hsa")
        self.cmd("set ng_nomodcheck")
        # one thread per worker: parallelism comes from the worker processes; the
        # default OpenMP threads of ngspice spin and oversubscribe the cores
        self.cmd("set num_threads=1")

    def cmd(self, c):
        n = len(self.out)
        self.lib.ngSpice_Command(c.encode())
        return self.out[n:]

    def load(self, lines):
        if not lines or not lines[-1].lower().startswith(".end"):
            lines = list(lines) + [".end"]
        arr = (ctypes.c_char_p * (len(lines) + 1))(*[l.encode() for l in lines], None)
        n = len(self.out)
        rc = self.lib.ngSpice_Circ(arr)
        txt = "\n".join(self.out[n:])
        if rc != 0 or re.search(r"(?im)error|could not find|unknown subckt", txt):
            # warnings about model ranges are not errors; a real error stops here
            bad = [l for l in self.out[n:] if re.search(r"(?i)error|could not find|unknown subckt", l)]
            if bad:
                raise NgError("circuit load failed: " + " | ".join(bad[:5]))

    def tran(self, step, stop, tmax):
        """Run a transient; raise on a failed run."""
        lines = self.cmd("tran %.6g %.6g 0 %.6g" % (step, stop, tmax))
        txt = "\n".join(lines)
        if re.search(r"(?i)timestep too small|singular matrix|run simulation\(s\) aborted|tran simulation\(s\) aborted", txt):
            raise NgError("tran failed: " + txt[-400:])
        return lines

    def meas(self, spec):
        """'meas tran NAME ...' -> float or None when the measurement failed."""
        name = spec.split()[0]
        lines = self.cmd("meas tran " + spec)
        for l in lines:
            m = re.match(r"^(?:stdout\s+)?%s\s*=\s*(%s)" % (re.escape(name), _NUM), l.strip(), re.I)
            if m:
                return float(m.group(1))
        return None

    def destroy(self):
        self.cmd("destroy all")
