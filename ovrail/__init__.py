"""Ovrail: SKY130 dual-rail time-enclosed logic cells."""

__version__ = "0.1.0"
