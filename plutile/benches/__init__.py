"""Bench decks of the VCO block, generated from Python (schedules, stress probes)."""
