"""Measurement of simulated waveforms: edges, phase, power, bands."""

from . import edges, phase, power, bands

__all__ = ["edges", "phase", "power", "bands"]
