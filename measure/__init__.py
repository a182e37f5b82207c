"""Figures that a deck can't print with meas: read from the waveforms it writes."""
