"""Measurements, models and production procedures of the line buffer."""
