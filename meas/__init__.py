"""Measurements for the Sakvel benches."""
