"""Measurement code of grey-ring: words, codes and figures from simulation output."""
