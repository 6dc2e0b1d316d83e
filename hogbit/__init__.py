"""Measurement and bench helpers for the Hogbit converter."""
