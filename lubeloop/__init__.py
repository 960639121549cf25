"""Sizing tool from a delta-sigma NTF to a signed-off first SC integrator on sky130."""

__version__ = "0.1.0"
