"""Measurements, simulation runners and trim for the halver converter."""
