* override: trim_ovr high from power-up, then dropped while running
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
.param i_emi=0 t_emi=0 t_ovr=0.5u t_ovr_off=30u code_ovr=16 t_code=1 t_imon=1 tmax=10n
.csparam tmax={tmax}
vrefsup refsup avdd 0

vdvdd dvdd_src 0 pwl(0 0 1u {vdd})
ven en_src 0 pwl(0 0 2u 0 2.001u {vdd})
vavdd avdd_src 0 pwl(0 0 10u {vrail} 60u {vrail})

.control
set num_threads=1
save v(rst_n) v(ready) v(xdut.cal_d)
* steps held to tmax (10 ns): a longer step across a switching event can send Newton to NaN
tran 50n 60u 0 $&tmax

* released on the override with no search
meas tran rst_a find v(rst_n) at=29.9u
meas tran cal_a max v(xdut.cal_d) from=0 to=29.9u

* dropped: reset and a search, then released with ready
meas tran rst_b find v(rst_n) at=31u
meas tran cal_b max v(xdut.cal_d) from=30u to=60u
meas tran rst_c find v(rst_n) at=59.9u
meas tran ready_c find v(ready) at=59.9u
let override_ok = (rst_a gt 0.6) and (cal_a lt 0.6) and (rst_b lt 0.6) and (cal_b gt 0.6) and (rst_c gt 0.6) and (ready_c gt 0.6)
print rst_a cal_a rst_b cal_b rst_c ready_c override_ok
.endc
.end
