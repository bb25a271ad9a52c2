"""Joitrim measurements and error model."""
