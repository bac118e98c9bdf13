"""Arbona's loop model: phase-domain noise model and event-driven loop."""
