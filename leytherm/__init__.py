"""Leytherm resistor, trim and conversion procedures."""
