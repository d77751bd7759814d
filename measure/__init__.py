"""Measurements that the benches' post scripts take from ngspice waveforms."""

from measure.waves import MeasureError

__all__ = ["MeasureError"]
