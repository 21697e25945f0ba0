* pr_fill_4 schematic: rails, NWell and power-clock track, no devices
.subckt pr_fill_4 PC VDD VSS
.ends
