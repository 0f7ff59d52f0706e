* Three cells with the pin order of the kit's SPICE, for the netlist tests
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=1u l=130n
XP0 Y A VDD VDD sg13_lv_pmos w=1u l=130n
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN0 Q CLK VSS VSS sg13_lv_nmos w=1u l=130n
.ends
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
XN0 Q CLK VSS VSS sg13_lv_nmos w=1u l=130n
.ends
.subckt sg13g2_fill_1 VDD VSS
.ends
