"""Bench decks of the VCO block"""
