"""Measurements and models for the nascent-clock sub-sampling clock multiplier."""
