"""Measurement code for the LNA24 24.125 GHz low-noise amplifier."""
