* trip: thresholds after power-up and search, then at codes 16 and 17 through trim_ovr
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../spice/monitor.spice
.include ../spice/core.spice
.include ../spice/ctrl.spice
.include ../spice/logic_cells.spice
.include ../build/ctrl/ctrl_logic.spice
.include harness.spice
.param vdd=1.2 vrail=3.3
.param i_emi=0 t_emi=0 t_ovr=81u t_ovr_off=2 code_ovr=16 t_code=121u t_imon=1 tmax=10n
.csparam tmax={tmax}
* end of the trimmed fall, where the model bench's transistor run stops
.param t_trimmed_end=80u
.csparam t_trimmed_end={t_trimmed_end}
vrefsup refsup avdd 0

* supplies: slow ramps only near a trip, every fall from 3.03 to 2.97 V (the limits of the
* falling threshold and 5 mV beyond)
vdvdd dvdd_src 0 pwl(0 0 1u {vdd})
ven en_src 0 pwl(0 0 2u 0 2.001u {vdd})
vavdd avdd_src 0 pwl(0 0 5u 2.90 10u 3.015 13u 3.015 43u 3.075 49u 3.075 50u 3.03 80u 2.97 81u 2.95
+ 83u 3.10 89u 3.10 90u 3.03 120u 2.97
+ 123u 3.10 130u 3.10 131u 3.03 161u 2.97)

.control
set num_threads=1
save v(avdd) v(xdut.comp_d) v(xdut.tap) v(vref) i(vvref) v(trim_out4) v(trim_out3) v(trim_out2) v(trim_out1) v(trim_out0)
* steps held to tmax (10 ns): a longer step across a switching event can send Newton to NaN
tran 50n 161u 0 $&tmax
meas tran vrise_v find v(avdd) when v(xdut.comp_d)=0.5 rise=1 td=13u
meas tran vfall_v find v(avdd) when v(xdut.comp_d)=0.5 fall=1 td=50u
meas tran vfall_untrimmed_v find v(avdd) when v(xdut.comp_d)=0.5 fall=1 td=90u
meas tran vfall_next_v find v(avdd) when v(xdut.comp_d)=0.5 fall=1 td=131u
let hyst_mv = (vrise_v - vfall_v)*1000

* divider ratio and reference on the quiet plateau, read away from any crossing
meas tran tap_dc avg v(xdut.tap) from=45u to=49u
meas tran avdd_dc avg v(avdd) from=45u to=49u
meas tran vref_dc avg v(vref) from=45u to=49u
let ratio = tap_dc/avdd_dc

* offsets at the comparator's input from the rail at each fall
let offset_trimmed_mv = (vfall_v*ratio - vref_dc)*1000
let offset_untrimmed_mv = (vfall_untrimmed_v*ratio - vref_dc)*1000
let offset_next_mv = (vfall_next_v*ratio - vref_dc)*1000
let lsb_mv = abs(offset_untrimmed_mv - offset_next_mv)
let residual_lsb = offset_trimmed_mv/lsb_mv

* load on vref while the rail is still at 0 V
meas tran ivref_0 find i(vvref) at=10n
let vref_load_ua = abs(ivref_0)*1e6

* code found by the search
meas tran b4 find v(trim_out4) at=48u
meas tran b3 find v(trim_out3) at=48u
meas tran b2 find v(trim_out2) at=48u
meas tran b1 find v(trim_out1) at=48u
meas tran b0 find v(trim_out0) at=48u
let code = 16*(b4 gt 0.6) + 8*(b3 gt 0.6) + 4*(b2 gt 0.6) + 2*(b1 gt 0.6) + (b0 gt 0.6)
print hyst_mv ratio offset_trimmed_mv offset_untrimmed_mv lsb_mv residual_lsb code vref_load_ua
.endc
.end
