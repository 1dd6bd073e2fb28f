"""Measurement code for the Revel pulse generator."""
