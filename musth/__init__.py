"""Measurements on MUSTH simulation results."""
