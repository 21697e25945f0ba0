* pr_fill_2 schematic: rails, NWell and power-clock track, no devices
.subckt pr_fill_2 PC VDD VSS
.ends
