* pr_fill_1 schematic: rails, NWell and power-clock track, no devices
.subckt pr_fill_1 PC VDD VSS
.ends
