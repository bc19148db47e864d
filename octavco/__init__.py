"""Octa-phase LC VCO measurement tools."""
