* function: the whole sequence in order, from a late core supply to sleep, wake and both trips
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
.param i_emi=0 t_emi=0 t_ovr=1 t_ovr_off=2 code_ovr=16 t_code=1 t_imon=1 tmax=10n
.csparam tmax={tmax}
vrefsup refsup avdd 0

* core supply after the rail; enable with the core supply
vdvdd dvdd_src 0 pwl(0 0 14u 0 16u {vdd})
ven en_src 0 pwl(0 0 16.5u 0 16.501u {vdd} 120u {vdd} 120.001u 0 125u 0 125.001u {vdd})

* a: dip to 2.0 V during the search
* b: 1 us brown-out
* c: brown-out, then a dip while the delay runs
* d: 100 mV below vfall for 0.45 us, a comp_ok pulse near a clock period
* e: 2.7 to 3.6 V at 20 mV/us
* f: sleep and wake at 3.3 V
* h: vrise after the wake, then vfall, both at 2 mV/us
* i: drops to 1.0 and 1.3 V in 20 and 200 ns, held 10 us
vavdd avdd_src 0 pwl(0 0 10u 3.3
+ 19.5u 3.3 19.6u 2.0 20.6u 2.0 20.7u 3.3
+ 36u 3.3 36.1u 2.5 37u 2.5 37.1u 3.3
+ 48u 3.3 48.1u 2.5 48.6u 2.5 48.7u 3.3 50.5u 3.3 50.55u 2.8 50.85u 2.8 50.9u 3.3
+ 62u 3.3 62.01u 2.9 62.46u 2.9 62.47u 3.3
+ 72u 3.3 72.5u 2.7 117.5u 3.6 118.5u 3.3
+ 131u 3.3 131.5u 2.90 132.5u 2.90 133u 3.02 168u 3.09 171u 3.09 172u 3.03 202u 2.97 204u 2.97 205u 3.3
+ 216u 3.3 216.02u 1.0 226.02u 1.0 227.02u 3.3
+ 238u 3.3 238.2u 1.0 248.2u 1.0 249.2u 3.3
+ 260u 3.3 260.02u 1.3 270.02u 1.3 271.02u 3.3
+ 282u 3.3 282.2u 1.3 292.2u 1.3 293.2u 3.3 294u 3.3)

.control
set num_threads=1
save v(avdd) v(rst_n) v(ready) v(xdut.comp_d) v(xdut.cal_d) v(xdut.hyst_d) v(xdut.por_n)
* steps held to tmax (10 ns): a longer step across a switching event can send Newton to NaN
tran 50n 294u 0 $&tmax

* a: no release before the search after the dip has ended, released by 34 us
meas tran rst_max_a max v(rst_n) from=0 to=24u
meas tran cal_fall_a when v(xdut.cal_d)=0.5 fall=1 td=20.7u
meas tran rst_a find v(rst_n) at=34u
let ok_a = (rst_max_a lt 0.5) and (rst_a gt 0.5) and (cal_fall_a gt 20.7e-6)

* b: asserted within 1 us, released 3 to 8 us after the rail is back
meas tran rst_b1 find v(rst_n) at=37u
meas tran rst_b2 find v(rst_n) at=40u
meas tran rst_b3 find v(rst_n) at=45.2u
let ok_b = (rst_b1 lt 0.5) and (rst_b2 lt 0.5) and (rst_b3 gt 0.5)

* c: the dip at 50.5 us restarts the delay
meas tran rst_c1 find v(rst_n) at=53.8u
meas tran rst_c2 find v(rst_n) at=59u
let ok_c = (rst_c1 lt 0.5) and (rst_c2 gt 0.5)

* d: a reset from the short dip lasts at least 3 us
meas tran rst_min_d min v(rst_n) from=62u to=64u
meas tran rst_d1 find v(rst_n) at=65.4u
meas tran rst_d2 find v(rst_n) at=71u
let ok_d = (rst_min_d gt 0.5) or ((rst_d1 lt 0.5) and (rst_d2 gt 0.5))

* e: low at the bottom of the sweep, released 3 to 8 us after comp_ok rises
meas tran rst_e1 find v(rst_n) at=74u
meas tran comp_rise_e when v(xdut.comp_d)=0.5 rise=1 td=73u
meas tran rst_rise_e when v(rst_n)=0.5 rise=1 td=73u
let ok_e = (rst_e1 lt 0.5) and (rst_rise_e - comp_rise_e gt 3e-6) and (rst_rise_e - comp_rise_e lt 8e-6)

* f: wake within 3 us, no reset and no search
meas tran ready_f when v(ready)=0.5 rise=1 td=125u
meas tran rst_min_f min v(rst_n) from=119u to=131u
meas tran cal_max_f max v(xdut.cal_d) from=119u to=131u
let ok_f = (ready_f - 125e-6 lt 3e-6) and (rst_min_f gt 0.5) and (cal_max_f lt 0.5)

* g: hysteresis back on once ready
meas tran hyst_g find v(xdut.hyst_d) at=130u
let ok_g = hyst_g gt 0.5

* h: both trips after the wake
meas tran vrise_h find v(avdd) when v(xdut.comp_d)=0.5 rise=1 td=133u
meas tran vfall_h find v(avdd) when v(xdut.comp_d)=0.5 fall=1 td=172u
let ok_h = (vrise_h - vfall_h gt 0.03) and (abs(vfall_h - 3.0) lt 0.025)

* i: released before each drop, low 1 us after it begins
meas tran rst_i1 find v(rst_n) at=215.9u
meas tran rst_i2 find v(rst_n) at=217u
meas tran rst_i3 find v(rst_n) at=237.9u
meas tran rst_i4 find v(rst_n) at=239u
meas tran rst_i5 find v(rst_n) at=259.9u
meas tran rst_i6 find v(rst_n) at=261u
meas tran rst_i7 find v(rst_n) at=281.9u
meas tran rst_i8 find v(rst_n) at=283u
let ok_i = (rst_i1 gt 0.5) and (rst_i2 lt 0.5) and (rst_i3 gt 0.5) and (rst_i4 lt 0.5) and (rst_i5 gt 0.5) and (rst_i6 lt 0.5) and (rst_i7 gt 0.5) and (rst_i8 lt 0.5)

let ok = ok_a and ok_b and ok_c and ok_d and ok_e and ok_f and ok_g and ok_h and ok_i
print ok_a ok_b ok_c ok_d ok_e ok_f ok_g ok_h ok_i vrise_h vfall_h
print ok
.endc
.end
