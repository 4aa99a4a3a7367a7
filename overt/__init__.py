"""OVERT measurement code: waveform tables, RF figures and sink linearity."""
