* ctrl: synthesised netlist on XSPICE digital cells, bridged to the core supply

.subckt ctrl clk en trim_ovr trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 imon_en comp_ok bias_ok done por_n
+ rst_n ready trim_out4 trim_out3 trim_out2 trim_out1 trim_out0 cal eq hyst_en rel start en_a imon_a
+ dvdd vss

* inputs
* A single threshold at half of dvdd keeps the bridge out of its unknown
* band, which would clock the flops twice on a slow edge.
Ain [clk en trim_ovr trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 imon_en comp_ok bias_ok done por_n]
+ [d_clk d_en d_trim_ovr d_trim_in4 d_trim_in3 d_trim_in2 d_trim_in1 d_trim_in0 d_imon_en d_comp_ok
+ d_bias_ok d_done d_por_n] ctrl_in
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* logic
Xlogic d_clk d_en d_trim_ovr d_trim_in4 d_trim_in3 d_trim_in2 d_trim_in1 d_trim_in0 d_imon_en d_comp_ok
+ d_bias_ok d_done d_por_n d_rst_n d_ready d_trim_out4 d_trim_out3 d_trim_out2 d_trim_out1 d_trim_out0
+ d_cal d_eq d_hyst_en d_rel d_start d_en_a d_imon_a dvdd vss ctrl_logic

* outputs
Aout [d_rst_n d_ready d_trim_out4 d_trim_out3 d_trim_out2 d_trim_out1 d_trim_out0 d_cal d_eq d_hyst_en
+ d_rel d_start d_en_a d_imon_a]
+ [a_rst_n a_ready a_trim_out4 a_trim_out3 a_trim_out2 a_trim_out1 a_trim_out0 a_cal a_eq a_hyst_en
+ a_rel a_start a_en_a a_imon_a] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n

Xrst_n rst_n a_rst_n dvdd vss sg13g2_buf_1
Xready ready a_ready dvdd vss sg13g2_buf_1
Xtrim_out4 trim_out4 a_trim_out4 dvdd vss sg13g2_buf_1
Xtrim_out3 trim_out3 a_trim_out3 dvdd vss sg13g2_buf_1
Xtrim_out2 trim_out2 a_trim_out2 dvdd vss sg13g2_buf_1
Xtrim_out1 trim_out1 a_trim_out1 dvdd vss sg13g2_buf_1
Xtrim_out0 trim_out0 a_trim_out0 dvdd vss sg13g2_buf_1
Xcal cal a_cal dvdd vss sg13g2_buf_1
Xeq eq a_eq dvdd vss sg13g2_buf_1
Xhyst_en hyst_en a_hyst_en dvdd vss sg13g2_buf_1
Xrel rel a_rel dvdd vss sg13g2_buf_1
Xstart start a_start dvdd vss sg13g2_buf_1
Xen_a en_a a_en_a dvdd vss sg13g2_buf_1
Ximon_a imon_a a_imon_a dvdd vss sg13g2_buf_1

.ends ctrl
