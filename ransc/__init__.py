"""RANSC: 2:1 switched-capacitor step-down converter IP (IHP SG13G2)."""
