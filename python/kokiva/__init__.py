"""Measurement code for the Kokiva benches."""
