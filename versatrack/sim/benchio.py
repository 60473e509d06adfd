"""What the independent benches (vgen/resim.py, vgen/conscheck.py) share: reading a
subcircuit's ports and taking an ngspice worker slot.  Nothing here measures, and
nothing comes from char/ (the benches must share no code with the characterizer)."""
import os


def ports(netlist, name):
    """Port names of .subckt NAME in a netlist, in order."""
    for line in open(netlist):
        t = line.split()
        if len(t) > 1 and t[0].lower() == ".subckt" and t[1] == name:
            return [x for x in t[2:] if "=" not in x]
    raise ValueError("no .subckt %s in %s" % (name, netlist))


class Slot:
    """One ngspice worker slot shared with the characterization running beside the bench
    (tests/views_check.sh): VCHAR_TOKENS names a FIFO that holds one byte per free slot,
    the protocol of char/vchar.py's Tokens.  Without VCHAR_TOKENS it does nothing."""
    def __enter__(self):
        path = os.environ.get("VCHAR_TOKENS")
        self.fd = os.open(path, os.O_RDWR) if path else None
        while self.fd is not None and not os.read(self.fd, 1):
            pass
        return self

    def __exit__(self, *exc):
        if self.fd is not None:
            os.write(self.fd, b"+")
            os.close(self.fd)
        return False


def run_ngspice(slots, tag, text):
    """Write TEXT as TAG.sp in a run folder taken from the queue SLOTS (one folder per
    worker), beside a .spiceinit with the kit's settings and one thread, run `ngspice -b`
    in a worker slot and keep TAG.log.  Returns (output, log path)."""
    import subprocess
    folder = slots.get()
    try:
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, ".spiceinit"), "w") as f:
            # one thread: ngspice's OpenMP threads spin and oversubscribe parallel runs
            f.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        with open(os.path.join(folder, tag + ".sp"), "w") as f:
            f.write(text)
        with Slot():
            r = subprocess.run(["ngspice", "-b", tag + ".sp"], cwd=folder, capture_output=True, text=True,
                               env=dict(os.environ, OMP_NUM_THREADS="1"))
        out = r.stdout + r.stderr
        log = os.path.join(folder, tag + ".log")
        with open(log, "w") as f:
            f.write(out)
        return out, log
    finally:
        slots.put(folder)
