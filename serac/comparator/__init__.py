"""The comparator cml2cmos: its duty figures and its loop."""
