* made-up cells with unusual pin orders for the netlist tests

.subckt tinv Y A VDD VSS
.ends tinv

.subckt tnand2 B Y VSS A VDD
.ends tnand2

.subckt TDFF Q QN CLK D
+ RESET_B VDD VSS w=1u
.ends TDFF
