* sg13g2 cells, 1.2 V ± 10 %
.subckt sg13g2_inv_1 A Y VDD VSS
.ends
