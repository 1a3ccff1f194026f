"""sugi-weave: layout primitives for IHP SG13G2 (typed cells -> SPICE, GDS, LEF)."""
