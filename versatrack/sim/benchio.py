"""What the independent benches with a run folder per worker (versatrack/checks/conscheck.py,
energycheck.py) share: a deck run in a folder taken from their queue (the runner:
versatrack.sim.batch; a subcircuit's ports: versatrack.io.spice).
Nothing here measures, and nothing comes from char/ (the benches must share no code with
the characterizer)."""
from versatrack.sim import batch


def run_ngspice(slots, tag, text):
    """Run TEXT as TAG.sp (versatrack.sim.batch: the kit's settings, one thread, a worker
    slot, TAG.log) in a run folder taken from the queue SLOTS (one folder per worker).
    Returns (output, log path); the caller judges the output."""
    folder = slots.get()
    try:
        r = batch.run(folder, tag, text, batch.Slots())
        return r.out, r.log
    finally:
        slots.put(folder)
