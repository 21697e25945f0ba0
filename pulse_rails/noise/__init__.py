"""Supply energy and di/dt of adiabatic and static CMOS chains."""
