"""The independent checks of the views: they import versatrack.io and versatrack.sim only."""
