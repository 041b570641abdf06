"""Measurements of raisecapclock benches."""
