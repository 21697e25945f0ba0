"""Our own ngspice characterisation of the extracted cells into Liberty."""
