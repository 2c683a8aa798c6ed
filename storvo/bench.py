"""Timing of the whole-modulator testbench, as benches/modulator.inc sets it."""

RAMP = 1e-6


def clock_period(mode):
    return 1 / 6.4e6 if mode else 1 / 1.6e6


def first_edge(mode):
    """The rising clock edge that opens cycle 1, half a period after the supply ramp."""
    return RAMP + clock_period(mode) / 2
