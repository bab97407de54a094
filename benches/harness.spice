* bench surroundings of the monitor: reference, clock, logic inputs, loads
* every deck sets the params below and drives avdd_src, dvdd_src and en_src itself

* supplies reach the monitor through 1 Ohm, with 100 pF of decoupling
ravdd avdd_src avdd 1
cavdd avdd 0 100p
rdvdd dvdd_src dvdd 1
cdvdd dvdd 0 100p

* reference current: a pmos mirror on its own supply at the rail, injection beside it
* refsup is tied by each deck: to avdd, or to a supply of its own where currents are counted
* the sink is bounded near 0 V, so it pulls no node below ground while the rail is down
biset pd 0 i=10u*tanh(v(pd)/0.1)
xpd pd pd refsup refsup sg13_hv_pmos w=4u l=2u ng=1
xpo iref_src pd refsup refsup sg13_hv_pmos w=4u l=2u ng=1
iemi 0 iref_src sin(0 {i_emi} 1meg {t_emi} 0 0)
viref iref_src iref 0

* 1.2 V reference behind 10 kOhm
vvref vref_src 0 1.2
rvref vref_src vref 10k

* clock and logic inputs through kit buffers on the bench's core supply
vbench bdvdd 0 {vdd}
* 10 MHz as a plain sine: only ctrl's input bridge sees the clock, at its threshold of vdd/2,
* and a sine sets no steep edges for the analog solver to follow
bclk clk 0 v={vdd}*0.5*(1+sin(2*pi*10e6*(time-20e-9)))
xben en en_src_r bdvdd 0 sg13g2_buf_1
* trim_ovr rises at t_ovr and falls at t_ovr_off
vovr ovr_src 0 pwl(0 0 {t_ovr} 0 {t_ovr+1n} {vdd} {t_ovr_off} {vdd} {t_ovr_off+1n} 0)
xbovr trim_ovr ovr_src_r bdvdd 0 sg13g2_buf_1
* the override code steps up by one at t_code
vtin4 tin4_src 0 pwl(0 {vdd*(floor((code_ovr)/16)-2*floor((code_ovr)/32))} {t_code} {vdd*(floor((code_ovr)/16)-2*floor((code_ovr)/32))} {t_code+1n} {vdd*(floor((code_ovr+1)/16)-2*floor((code_ovr+1)/32))})
vtin3 tin3_src 0 pwl(0 {vdd*(floor((code_ovr)/8)-2*floor((code_ovr)/16))} {t_code} {vdd*(floor((code_ovr)/8)-2*floor((code_ovr)/16))} {t_code+1n} {vdd*(floor((code_ovr+1)/8)-2*floor((code_ovr+1)/16))})
vtin2 tin2_src 0 pwl(0 {vdd*(floor((code_ovr)/4)-2*floor((code_ovr)/8))} {t_code} {vdd*(floor((code_ovr)/4)-2*floor((code_ovr)/8))} {t_code+1n} {vdd*(floor((code_ovr+1)/4)-2*floor((code_ovr+1)/8))})
vtin1 tin1_src 0 pwl(0 {vdd*(floor((code_ovr)/2)-2*floor((code_ovr)/4))} {t_code} {vdd*(floor((code_ovr)/2)-2*floor((code_ovr)/4))} {t_code+1n} {vdd*(floor((code_ovr+1)/2)-2*floor((code_ovr+1)/4))})
vtin0 tin0_src 0 pwl(0 {vdd*((code_ovr)-2*floor((code_ovr)/2))} {t_code} {vdd*((code_ovr)-2*floor((code_ovr)/2))} {t_code+1n} {vdd*((code_ovr+1)-2*floor((code_ovr+1)/2))})
xbtin4 trim_in4 tin4_src_r bdvdd 0 sg13g2_buf_1
xbtin3 trim_in3 tin3_src_r bdvdd 0 sg13g2_buf_1
xbtin2 trim_in2 tin2_src_r bdvdd 0 sg13g2_buf_1
xbtin1 trim_in1 tin1_src_r bdvdd 0 sg13g2_buf_1
xbtin0 trim_in0 tin0_src_r bdvdd 0 sg13g2_buf_1
vimen imon_en_src 0 pwl(0 0 {t_imon} 0 {t_imon+1n} {vdd})
xbimen imon_en imon_en_src_r bdvdd 0 sg13g2_buf_1

* 1 kOhm and 50 fF between each source and its buffer
ren en_src en_src_r 1k
cen en_src_r 0 50f
rovr ovr_src ovr_src_r 1k
covr ovr_src_r 0 50f
rtin4 tin4_src tin4_src_r 1k
ctin4 tin4_src_r 0 50f
rtin3 tin3_src tin3_src_r 1k
ctin3 tin3_src_r 0 50f
rtin2 tin2_src tin2_src_r 1k
ctin2 tin2_src_r 0 50f
rtin1 tin1_src tin1_src_r 1k
ctin1 tin1_src_r 0 50f
rtin0 tin0_src tin0_src_r 1k
ctin0 tin0_src_r 0 50f
rimon_en imon_en_src imon_en_src_r 1k
cimon_en imon_en_src_r 0 50f

* the monitor
xdut avdd dvdd 0 iref vref clk en trim_ovr trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 imon_en rst_n ready trim_out4 trim_out3 trim_out2 trim_out1 trim_out0 imon monitor

* loads: rst_n into a kit buffer, imon into a node held at 1 V
xbrst rst_load rst_n bdvdd 0 sg13g2_buf_1
crst rst_load 0 5f
vimon imon_m 0 1.0
vimonm imon imon_m 0
