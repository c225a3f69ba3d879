"""The phase rotator's code, its code table and the phase figures that judge it."""
