"""Measurements and flows of the rowramp bias macro."""
