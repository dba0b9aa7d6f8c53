"""Measurements of the unawideband benches."""
