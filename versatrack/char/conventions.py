"""The characterizer's conventions, shared by its modules (char/bench.py and the measurement
mixins) and, through versatrack/char/vchar.py, by the Liberty writer (SLEW_PCT): the corners, the table
indices, the loads, thresholds and windows of every bench.  python3 standard library only."""
from versatrack.io import template
from versatrack.sim import options as simopts                       # (transient accuracy)

# name: (model section, VDD, temperature) of every template's corners (templates/<T>.tcl,
# read through the retargeter's export)
CORNERS = {n: (c["section"], c["vdd"], c["temp"]) for T in template.TEMPLATES for n, c in template.corners(T).items()}
# index values (ns, pF): input slews as the kit's, loads up to 200 fF
SLEWS7 = [0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5]
LOADS7 = [0.0005, 0.00136, 0.0037, 0.01, 0.0272, 0.0737, 0.2]
CSLEWS = [0.01, 0.5, 1.5]            # constraint tables (related and constrained pin)
TMAX = simopts.TMAX                  # maximum time step
CMIN = 0.0005e-12                    # load on outputs that are not measured
CAP_SLEW = 0.053                     # input slew for pin capacitance (ns)
K0 = 40e3                            # s/F: first guess of the settling window per load
HALF0 = 1.5e-9                       # s: clock half period before slew and load terms: the
                                     # sense-amplifier flip-flops need about 1 ns to precharge
                                     # (with 0.5 ns their clock-to-Q fell with the load)
# s: the flat phases of the setup/hold/recovery/removal experiments (before slew terms), whose
# reference and trials must see a finished precharge: with the 1.5 ns of HALF0, hv saffsym_x1
# at ss (CLK slew 0.01 ns) had not finished it, and its setup came out up to 163 ps below
# that of an independent deck (versatrack/checks/conscheck.py); with 3 ns every point of its tables
# agreed within 6 ps
HALF_CONS = 3.0e-9
SETTLE = 0.02                        # output within 2% of its rail at the end of a window
# slew thresholds (percent of VDD; slew_derate 1), written into the Liberty by versatrack/writers/libwrite.py:
# a transition is measured from SLEW_LO to SLEW_HI, and an input slew s is a linear ramp of
# s / SLEW_SPAN from 0 to 100 %
SLEW_PCT = (20, 80)
SLEW_LO, SLEW_HI = SLEW_PCT[0] / 100.0, SLEW_PCT[1] / 100.0
SLEW_SPAN = (SLEW_PCT[1] - SLEW_PCT[0]) / 100.0


def grid(n):
    pick = {7: range(7), 5: [0, 2, 3, 5, 6], 3: [0, 3, 6]}[n]
    return [SLEWS7[i] for i in pick], [LOADS7[i] for i in pick]
