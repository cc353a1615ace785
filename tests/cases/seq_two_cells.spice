.subckt pair_cells a b y VDD VSS
x1 n0 a b VDD VSS sg13g2_nand2_1
xout_buf_0 y n0 VDD VSS sg13g2_inv_1
* FILLER_0_0 sg13g2_fill_1 has no devices
.ends pair_cells
