"""Measurements of the barmeta converter: spectra, codes and the latch time constant."""
