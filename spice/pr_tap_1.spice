* pr_tap_1 schematic: well and substrate ties, no devices
.subckt pr_tap_1 PC VDD VSS
.ends
