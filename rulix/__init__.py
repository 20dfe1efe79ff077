"""Rulix, a row-cell synthesiser for IHP SG13G2."""
