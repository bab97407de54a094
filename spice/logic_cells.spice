* kit standard cells as XSPICE digital primitives, for ctrl's synthesised netlist
* Names carry a logic_ prefix so that they never shadow the kit's transistor cells.
* Pin order follows the kit's SPICE; VDD and VSS stay unconnected inside.

.model logic_and d_and(rise_delay=0.2n fall_delay=0.2n input_load=1f)
.model logic_nand d_nand(rise_delay=0.2n fall_delay=0.2n input_load=1f)
.model logic_or d_or(rise_delay=0.2n fall_delay=0.2n input_load=1f)
.model logic_nor d_nor(rise_delay=0.2n fall_delay=0.2n input_load=1f)
.model logic_xor d_xor(rise_delay=0.2n fall_delay=0.2n input_load=1f)
.model logic_xnor d_xnor(rise_delay=0.2n fall_delay=0.2n input_load=1f)
.model logic_inv d_inverter(rise_delay=0.1n fall_delay=0.1n input_load=1f)
.model logic_buf d_buffer(rise_delay=0.2n fall_delay=0.2n input_load=1f)
.model logic_high d_pullup(load=1f)
.model logic_dff d_dff(clk_delay=0.3n reset_delay=0.3n ic=0 rise_delay=0.1n fall_delay=0.1n)
.model logic_latch d_dlatch(data_delay=0.2n enable_delay=0.2n ic=0 rise_delay=0.1n fall_delay=0.1n)

* gates
.subckt logic_inv_1 Y A VDD VSS
a1 A Y logic_inv
.ends
.subckt logic_buf_4 X A VDD VSS
a1 A X logic_buf
.ends
.subckt logic_tiehi L_HI VDD VSS
a1 L_HI logic_high
.ends
.subckt logic_and2_1 X A B VDD VSS
a1 [A B] X logic_and
.ends
.subckt logic_and3_1 X A B C VDD VSS
a1 [A B C] X logic_and
.ends
.subckt logic_and4_1 X A B C D VDD VSS
a1 [A B C D] X logic_and
.ends
.subckt logic_nand2_1 Y A B VDD VSS
a1 [A B] Y logic_nand
.ends
.subckt logic_nand3_1 Y A B C VDD VSS
a1 [A B C] Y logic_nand
.ends
.subckt logic_nand4_1 Y A B C D VDD VSS
a1 [A B C D] Y logic_nand
.ends
.subckt logic_or2_1 X A B VDD VSS
a1 [A B] X logic_or
.ends
.subckt logic_or3_1 X A B C VDD VSS
a1 [A B C] X logic_or
.ends
.subckt logic_or4_1 X A B C D VDD VSS
a1 [A B C D] X logic_or
.ends
.subckt logic_nor2_1 Y A B VDD VSS
a1 [A B] Y logic_nor
.ends
.subckt logic_nor3_1 Y A B C VDD VSS
a1 [A B C] Y logic_nor
.ends
.subckt logic_nor4_1 Y A B C D VDD VSS
a1 [A B C D] Y logic_nor
.ends
.subckt logic_xor2_1 X A B VDD VSS
a1 [A B] X logic_xor
.ends
.subckt logic_xnor2_1 Y A B VDD VSS
a1 [A B] Y logic_xnor
.ends

* inverted-input gates
.subckt logic_nand2b_1 Y A_N B VDD VSS
a1 [~A_N B] Y logic_nand
.ends
.subckt logic_nand3b_1 Y A_N B C VDD VSS
a1 [~A_N B C] Y logic_nand
.ends
.subckt logic_nor2b_1 Y A B_N VDD VSS
a1 [A ~B_N] Y logic_nor
.ends

* and-or cells
.subckt logic_a21o_1 X A1 A2 B1 VDD VSS
a1 [A1 A2] p logic_and
a2 [p B1] X logic_or
.ends
.subckt logic_a21oi_1 Y A1 A2 B1 VDD VSS
a1 [A1 A2] p logic_and
a2 [p B1] Y logic_nor
.ends
.subckt logic_a22oi_1 Y A1 A2 B1 B2 VDD VSS
a1 [A1 A2] p logic_and
a2 [B1 B2] q logic_and
a3 [p q] Y logic_nor
.ends
.subckt logic_a221oi_1 Y A1 A2 B1 B2 C1 VDD VSS
a1 [A1 A2] p logic_and
a2 [B1 B2] q logic_and
a3 [p q C1] Y logic_nor
.ends
.subckt logic_o21ai_1 Y A1 A2 B1 VDD VSS
a1 [A1 A2] p logic_or
a2 [p B1] Y logic_nand
.ends
.subckt logic_mux2_1 X A0 A1 S VDD VSS
a1 [A0 ~S] p logic_and
a2 [A1 S] q logic_and
a3 [p q] X logic_or
.ends

* storage
.subckt logic_dfrbpq_1 Q CLK D RESET_B VDD VSS
a1 D CLK NULL ~RESET_B Q NULL logic_dff
.ends
* clock gate: latch open while CLK is low, then an and
.subckt logic_lgcp_1 GCLK CLK GATE VDD VSS
a1 GATE ~CLK NULL NULL q NULL logic_latch
a2 [CLK q] GCLK logic_and
.ends
