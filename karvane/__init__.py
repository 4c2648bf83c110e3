"""Karvane measurement code."""
