"""Drivers and post-processing of the benches: ngspice sessions, waveform and noise figures, flow reports."""
