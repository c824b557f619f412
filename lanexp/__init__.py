"""Sizing of companding current-mode front ends on SKY130."""

__version__ = "0.1.0"
