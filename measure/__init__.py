"""Measurements of the HAMROT benches: each module reads what a deck wrote and prints its figures."""
