"""Lorset loop model and measurements."""
