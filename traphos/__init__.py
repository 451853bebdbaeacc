"""Measurement code for the Traphos benches: raw files, phase decoding, spectra and fits."""
