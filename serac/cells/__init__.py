"""Cells of the rotator, each drawn from a parameter set that its schematic template reads too."""
