"""Measurements behind the Lagoon-Stagger testbenches."""
