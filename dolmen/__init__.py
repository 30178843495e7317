"""Dolmen-Read benches, measurements and helpers."""
