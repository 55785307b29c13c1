"""Measurements of the electrum-sigma modulator: bitstreams, decimation, fits and spectra."""
