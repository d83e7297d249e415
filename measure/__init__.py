"""Measurements of the track-and-hold benches."""
