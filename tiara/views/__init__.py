"""Views of the blocks."""
