"""Measurements of the palpump ADC benches."""
