"""Trim procedure, bench drivers and waveform figures of the delay generator."""
