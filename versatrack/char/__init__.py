"""The characterizer: benches, measurements, the flip-flop bench."""
