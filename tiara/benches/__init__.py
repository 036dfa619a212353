"""Command benches and post scripts."""
