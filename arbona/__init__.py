"""Arbona's bench scripts: measurements, deck assembly and the loop bench."""
