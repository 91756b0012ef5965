"""Measurement code for the Gull-radix benches: waveforms, decisions, stage fits, decoding and linearity."""
