"""Layout generators of the matched-device primitives."""
