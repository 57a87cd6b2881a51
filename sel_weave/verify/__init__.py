"""Verification stages: DRC, LVS, simulation."""
