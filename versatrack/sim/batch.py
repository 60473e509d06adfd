"""ngspice in batch (`ngspice -b`): the one runner of the benches that simulate SPICE text
(versatrack/signoff/funcsim.py and seqsim.py, the checks through versatrack/sim/benchio.py,
versatrack/checks/stapower.py).  Nothing here measures, and nothing comes from char/ (the
characterizer runs ngspice through its shared library, versatrack/sim/ngspice.py).

A run: the deck TAG.sp written in a run folder beside a .spiceinit with the kit's settings
(ngbehavior=hsa, ng_nomodcheck) and one thread (num_threads=1 and OMP_NUM_THREADS=1: ngspice's
OpenMP threads spin and oversubscribe parallel runs; with make -j on 2 cores funcsim's
saffscan_x1 bench took 578 s instead of 34 s with the default two), `ngspice -b TAG.sp` run
there in a worker slot, its output (stdout, then stderr) kept in TAG.log.

  run(folder, tag, text, slots=None) -> Run: .out (the output), .log (its path), .rc (exit
                      status), .cpu (s of CPU of the ngspice process), .wall (s)
  Run.error(pattern=FAILED) -> the first line of the output that matches PATTERN, or None
  Run.failed(pattern=FAILED) -> a nonzero exit status or such a line (the error policy is the
                      caller's: a check that reads failed measurements from the output itself
                      judges the output alone)
  Slots(n=None)       worker slots: at most n runs of this process at once (None: no limit)
                      and, where VCHAR_TOKENS names a FIFO that holds one byte per free slot
                      (versatrack/char/vchar.py's Tokens, tests/views_check.sh), one byte of it per run
  meas(out) -> {name: value} of the `name = value` lines (.meas results, print)"""
import contextlib
import os
import re
import subprocess
import tempfile
import threading
import time

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
FAILED = r"(?im)^\s*error|fatal|aborted|singular matrix|timestep too small"


class Slots:
    def __init__(self, n=None):
        self.sem = threading.Semaphore(n) if n else None

    def take(self):
        return _Taken(self)


class _Taken:
    def __init__(self, slots):
        self.slots, self.fd = slots, None

    def __enter__(self):
        if self.slots.sem:
            self.slots.sem.acquire()
        path = os.environ.get("VCHAR_TOKENS")
        self.fd = os.open(path, os.O_RDWR) if path else None
        while self.fd is not None and not os.read(self.fd, 1):
            pass
        return self

    def __exit__(self, *exc):
        if self.fd is not None:
            os.write(self.fd, b"+")
            os.close(self.fd)
        if self.slots.sem:
            self.slots.sem.release()
        return False


class Run:
    def __init__(self, out, log, rc, cpu, wall):
        self.out, self.log, self.rc, self.cpu, self.wall = out, log, rc, cpu, wall

    def error(self, pattern=FAILED):
        m = re.search(pattern, self.out)
        if not m:
            return None
        a, b = self.out.rfind("\n", 0, m.start()) + 1, self.out.find("\n", m.end())
        return self.out[a:b if b >= 0 else len(self.out)].strip()

    def failed(self, pattern=FAILED):
        return self.rc != 0 or self.error(pattern) is not None


def run(folder, tag, text, slots=None):
    os.makedirs(folder, exist_ok=True)
    # the .spiceinit is replaced whole (a temporary file renamed onto it), never rewritten in
    # place: an ngspice of another thread in the same folder could start on a truncated file
    # and run without ngbehavior=hsa (seen with the Monte Carlo bench, versatrack/char/pufmc.py)
    init = os.path.join(folder, ".spiceinit")
    try:
        with open(init) as f:
            same = f.read() == SPICEINIT
    except OSError:
        same = False
    if not same:
        fd, tmp = tempfile.mkstemp(dir=folder, prefix=".spiceinit.")
        with os.fdopen(fd, "w") as f:
            f.write(SPICEINIT)
        os.replace(tmp, init)
    with open(os.path.join(folder, tag + ".sp"), "w") as f:
        f.write(text)
    with (slots.take() if slots else contextlib.nullcontext()), tempfile.TemporaryFile() as so, tempfile.TemporaryFile() as se:
        t0 = time.time()
        p = subprocess.Popen(["ngspice", "-b", tag + ".sp"], cwd=folder, stdout=so, stderr=se,
                             env=dict(os.environ, OMP_NUM_THREADS="1"))
        _, status, ru = os.wait4(p.pid, 0)
        p.returncode = os.waitstatus_to_exitcode(status)
        wall = time.time() - t0
        so.seek(0)
        se.seek(0)
        out, err = so.read().decode(errors="replace"), se.read().decode(errors="replace")
    if out and err and not out.endswith("\n"):
        out += "\n"
    out += err
    log = os.path.join(folder, tag + ".log")
    with open(log, "w") as f:
        f.write(out)
    return Run(out, log, p.returncode, ru.ru_utime + ru.ru_stime, wall)


def meas(out):
    vals = {}
    for m in re.finditer(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)", out):
        vals[m.group(1).lower()] = float(m.group(2))
    return vals
