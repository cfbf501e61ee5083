"""Characterisation of standard cells into Liberty."""
