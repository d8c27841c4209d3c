"""lutra-slice: current-mode npn13G2 slices for IHP SG13G2."""
