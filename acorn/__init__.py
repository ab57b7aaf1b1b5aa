"""acorn-chain: a PAL (pass-transistor adiabatic logic) cell library for IHP SG13G2."""
