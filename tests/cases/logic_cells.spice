* Pin order of a few kit cells, bodies left out
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_nor2_1 Y A B VDD VSS
.ends
.subckt sg13g2_and2_1 X A B
+ VDD VSS
.ends
.subckt sg13g2_buf_1 X A VDD VSS
.ends
.subckt sg13g2_fill_2 VDD VSS
.ends
.subckt sg13g2_decap_4 VDD VSS
.ends
