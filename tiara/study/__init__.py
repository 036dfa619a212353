"""Threshold-shift study of both op-amps."""
