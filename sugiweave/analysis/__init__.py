"""Hand analysis of the LNA as code: derivation (sympy), device data from ngspice, sizing,
fault predictions, the single-device check. May import sympy and numpy; cells never do."""
