"""Figures of the sign-off benches, computed from what their decks print"""
