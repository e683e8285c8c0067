"""leakheader-cellkit: parameterised IHP SG13G2 cells for leakage-header temperature sensors."""
