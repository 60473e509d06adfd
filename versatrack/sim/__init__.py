"""ngspice through its shared library and in batch, and the transient settings."""
