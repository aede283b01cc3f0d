"""jatrace: LSG bipolar cells for IHP SG13G2."""
