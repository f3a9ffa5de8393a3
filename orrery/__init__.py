"""orrery: a noise-scalable quad-core LC VCO on IHP SG13G2."""
