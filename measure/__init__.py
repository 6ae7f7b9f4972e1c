"""Waveform measurements for bianco-sine benches."""
