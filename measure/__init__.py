"""Measurement code for the alpine-gather benches."""
