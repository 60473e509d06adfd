"""The characterizer's Bench: one ngspice session (the model library and the netlist loaded
once) with a source on every input and a capacitor on every output, changed by `alter`
between runs; the transient with the fixed accuracy settings and the measurements shared by
every experiment.  The experiments are mixins, one module per measurement: char/comb.py,
char/seqarcs.py, char/constraints.py, char/power.py."""
import os

from versatrack.char.comb import CombMixin
from versatrack.char.constraints import ConstraintsMixin
from versatrack.char.conventions import CMIN, CORNERS, SETTLE, TMAX
from versatrack.char.netprep import kit_lib
from versatrack.char.power import PowerMixin
from versatrack.char.seqarcs import SeqArcsMixin
from versatrack.sim import options as simopts                       # (transient accuracy)


class Bench(CombMixin, SeqArcsMixin, ConstraintsMixin, PowerMixin):
    """One cell at one corner (job: info, corner, netlist, models): the deck loaded once, every
    experiment of the mixins run on it with `alter`."""

    def __init__(self, job):
        from versatrack.sim import ngspice as ngs
        self.job = job
        self.info = job["info"]
        sec, self.vdd, self.temp = CORNERS[job["corner"]]
        lib = job.get("models") or kit_lib()
        if not os.path.exists(lib):
            raise RuntimeError("model library not found: " + lib)
        self.ng = ngs.NgSpice()
        self.log = []
        inf = self.info
        net = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
        conn = [net.get(p.upper(), p.lower()) for p in inf["ports"]]
        pins = dict(inf["pins"])
        par = ""
        opts = simopts.OPTIONS
        self.tmax = TMAX
        if inf.get("kind") == "puf":
            # an identity cell: the offset's port (char/cellinfo.py puf_info) is driven as a data pin
            conn.append(inf["puf"]["pin"].lower())
            pins[inf["puf"]["pin"]] = "input"
            par = " offset_mv=%g" % inf["puf"]["offset_mv"]
            # without KLU: with the offset's source in the matrix, KLU took steps of about
            # 10 ns through the leakage deck's 1 ms (stopped after 60 s; 0.45 s without it, the
            # same current), as it stopped the sign-off bench's decks (versatrack/signoff/pufsim.py)
            opts = " ".join(x for x in opts.split() if x != "klu")
        d = ["* vchar %s %s" % (inf["name"], job["corner"]),
             ".lib %s %s" % (lib, sec),
             ".include %s" % os.path.abspath(job["netlist"]),
             ".option %s gmin=1e-15" % opts,
             ".temp %g" % self.temp,
             "Xdut %s %s%s" % (" ".join(conn), inf["name"], par),
             "vvpwr vpwr 0 %g" % self.vdd, "vvgnd vgnd 0 0"]
        clk = inf.get("seq", {}).get("clock") if inf.get("kind") in ("seq", "puf") else None
        for p, dr in pins.items():
            if dr == "input" and p == clk:
                # two sources in series (their sum is the clock): capture() gives the storing
                # edge and the measured edge different ramps; every other experiment leaves the
                # second one at 0 (seq_defaults)
                d.append("v%s %s %s_m PULSE(0 0 0 1p 1p 10 20)" % (p.lower(), p.lower(), p.lower()))
                d.append("v%s_m %s_m 0 PULSE(0 0 0 1p 1p 10 20)" % (p.lower(), p.lower()))
            elif dr == "input":
                d.append("v%s %s 0 PULSE(0 0 0 1p 1p 10 20)" % (p.lower(), p.lower()))
            else:
                d.append("c%s %s 0 %g" % (p.lower(), p.lower(), CMIN))
        self.ng.load(d)
        self.vals = {}

    # --- small shared functions
    def tran(self, stop):
        """Transient with the fixed accuracy settings.  A run that stops with
        'timestep too small' (seen at a source breakpoint next to a metastable
        capture) is run again with a smaller maximum step (5 ps, then 1 ps:
        only more accurate), then with ngspice's default gmin (1e-12)."""
        from versatrack.sim import ngspice as ngs
        self.ntran = getattr(self, "ntran", 0) + 1
        top = self.tmax
        for tmax, gmin in ((top, None), (min(top, 5e-12), None), (1e-12, None), (top, 1e-12)):
            try:
                if gmin:
                    self.ng.cmd("option gmin=%g" % gmin)
                return self.ng.tran(tmax, stop, tmax)
            except ngs.NgError as e:
                err = e
                self.retries = getattr(self, "retries", 0) + 1
                self.ng.cmd("destroy all")
            finally:
                if gmin:
                    self.ng.cmd("option gmin=1e-15")
        raise err

    def src(self, pin, v1, v2, td, tr, tf, pw, per):
        self.ng.cmd("alter @v%s[pulse] = [ %.6g %.6g %.6g %.6g %.6g %.6g %.6g ]" %
                    (pin.lower(), v1, v2, td, max(tr, 1e-13), max(tf, 1e-13), pw, per))

    def dc(self, pin, v):
        self.src(pin, v, v, 0, 1e-12, 1e-12, 10.0, 20.0)   # no breakpoints inside a run

    def load(self, pin, c):
        self.ng.cmd("alter c%s %.6g" % (pin.lower(), c))

    def m(self, spec):
        return self.ng.meas(spec)

    def settle_ok(self, out, t, level):
        v = self.m("chk find v(%s) at=%.6g" % (out.lower(), t))
        return v is not None and abs(v - level) <= SETTLE * self.vdd

    def side(self, side):
        for p, v in side.items():
            self.dc(p, self.vdd if v else 0.0)

    def level(self, node, t):
        """0 or 1 of a node at time t (SETTLE of a rail), else an error."""
        v = self.m("lv find v(%s) at=%.6g" % (node.lower(), t))
        if v is not None and v <= SETTLE * self.vdd:
            return 0
        if v is not None and v >= (1 - SETTLE) * self.vdd:
            return 1
        raise RuntimeError("%s not at a rail at %.4g s: %s" % (node, t, v))

    def pwl(self, pin, pts):
        """A piecewise-linear source: pts [(t, v)] with increasing t."""
        self.ng.cmd("alter @v%s[pwl] = [ %s ]" % (pin.lower(), " ".join("%.6g %.6g" % p for p in pts)))
