"""Measurements of the pigeon-gray benches."""
