"""Ovrail's own sign-off benches"""
