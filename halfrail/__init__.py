"""Measurement, trim and bench scripts for the halfrail converter."""
