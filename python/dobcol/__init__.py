"""Measurements and model of the change-detection column."""
