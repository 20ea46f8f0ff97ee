"""Measurements on screenbias simulation records."""
