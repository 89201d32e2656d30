"""Bench and measurement code of the receiver."""
