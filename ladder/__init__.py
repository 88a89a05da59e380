"""UsableLadder: a resistor-string reference ladder compiler for IHP SG13G2."""
ALLOWED_TAPS = (16, 64, 256)
KIT = "ihp-sg13g2"
