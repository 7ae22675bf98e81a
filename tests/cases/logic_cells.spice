.subckt inv_cell Y A VDD VSS
.ends
