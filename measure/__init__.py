"""Bench measurements of the ctdsm modulator."""
