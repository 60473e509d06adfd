"""Transient accuracy shared by the characterization (versatrack/char/vchar.py) and the
post-extraction functional benches (versatrack/signoff/funcsim.py, versatrack/signoff/seqsim.py).

Gear integration with reltol 1e-5 and the truncation-error tolerance trtol 1
(ngspice default 7) let the step follow the waveform; the maximum step of
100 ps only bounds the flat stretches.  Measured on saffnand_x1 (tt, extracted
with parasitics) against the earlier fixed 5 ps maximum step with trtol 7:
clock-to-Q delays and transitions of all 49 points within 0.25 %, setup/hold
results within 1.7 ps, 3.3x less CPU (627 -> 190 s); without trtol 1 a 100 ps
maximum step moved a setup result by 25 %.  The re-simulation check of the views
(versatrack/checks/resim.py) keeps the fixed 5 ps step, so every Liberty table is compared
with the tighter setting.  The KLU sparse solver (ngspice 45 `klu`) took 27 % less
time than the default solver on saffscan_x1 (setup table, 64 transients) with
every result within 0.1 ps."""
OPTIONS = "method=gear reltol=1e-5 trtol=1 klu"
TMAX = 100e-12
