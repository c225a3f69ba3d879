"""serac-cells: analog layout primitives and blocks on IHP SG13G2."""
