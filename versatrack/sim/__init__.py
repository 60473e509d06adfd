"""ngspice through its shared library (ngspice) and in batch (batch), the transient settings
(options), the searches for a pass/fail boundary (search)."""
