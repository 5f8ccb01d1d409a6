"""Measurement code of the begtwin converter benches."""
