"""Measurements and model of the cochlear analysis channel."""
