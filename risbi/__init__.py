"""Measurement and simulation helpers for the RISBI benches."""
