"""Threshold-shift benches."""
