"""Measurements behind the seigm benches: Gm against code, spectra and device stress."""
