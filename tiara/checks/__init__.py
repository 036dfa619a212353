"""Layout checks run on built GDS files."""
