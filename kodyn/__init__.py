"""Kodyn: a tiled domino multiplexer macro and its leaf cells for IHP SG13G2."""
