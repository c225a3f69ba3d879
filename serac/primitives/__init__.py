"""Layout primitives: each call draws one subcell and returns it with its record."""
