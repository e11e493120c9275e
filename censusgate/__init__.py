"""censusgate: subthreshold threshold-logic cells for IHP SG13G2."""
