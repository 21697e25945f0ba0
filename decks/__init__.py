"""KLayout rule decks for adiabatic cells on SG13G2."""
