"""Sizing of capacitive-input summing amplifiers."""

__version__ = "0.1.0"
