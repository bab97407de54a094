* release: reset release after the rising threshold, from power-up and from a brown-out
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

* power-up in 10 us; brown-out and a 5 mV/us ramp; rail lost, then power-up in 1 us
vdvdd dvdd_src 0 pwl(0 0 1u {vdd})
ven en_src 0 pwl(0 0 2u 0 2.001u {vdd})
vavdd avdd_src 0 pwl(0 0 10u {vrail} 30u {vrail} 31u 2.90 32u 2.90 82u 3.15 90u 3.15 91u 0 96u 0 97u {vrail} 112u {vrail})

.control
set num_threads=1
save v(avdd) v(rst_n) v(xdut.comp_d)
* steps held to tmax (10 ns): a longer step across a switching event can send Newton to NaN
tran 50n 112u 0 $&tmax
meas tran cross_a when v(avdd)=3.05 rise=1
meas tran rise_a when v(rst_n)=0.5 rise=1
meas tran cross_b when v(xdut.comp_d)=0.5 rise=1 td=32u
meas tran rise_b when v(rst_n)=0.5 rise=1 td=32u
meas tran cross_c when v(avdd)=3.05 rise=1 td=96u
meas tran rise_c when v(rst_n)=0.5 rise=1 td=96u
let t_release_us = (rise_a - cross_a)*1e6
print t_release_us
let t_release_us = (rise_b - cross_b)*1e6
print t_release_us
let t_release_us = (rise_c - cross_c)*1e6
print t_release_us
.endc
.end
