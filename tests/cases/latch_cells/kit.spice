* ==============================================================================
* kit.spice  port lines of five standard cells, in the kit's order
* ==============================================================================
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_mux2_1 X A0 A1 S VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
.subckt sg13g2_tielo L_LO VDD VSS
.ends
