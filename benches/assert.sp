* assert: reset assertion after a 10 ns step of the rail from 3.10 to 2.90 V, then after fast drops to 1.0 and 1.3 V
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

vdvdd dvdd_src 0 pwl(0 0 1u {vdd})
ven en_src 0 pwl(0 0 2u 0 2.001u {vdd})
* drops held 10 us, each from a released monitor: 1.0 V in 20 ns, 1.0 V in 200 ns, 1.3 V in 20 ns, 1.3 V in 200 ns
vavdd avdd_src 0 pwl(0 0 10u 3.10 25u 3.10 25.01u 2.90 28u 2.90 29u 3.3
+ 40u 3.3 40.02u 1.0 50.02u 1.0 51.02u 3.3
+ 62u 3.3 62.2u 1.0 72.2u 1.0 73.2u 3.3
+ 84u 3.3 84.02u 1.3 94.02u 1.3 95.02u 3.3
+ 106u 3.3 106.2u 1.3 116.2u 1.3 117.2u 3.3 118u 3.3)

.control
set num_threads=1
save v(avdd) v(rst_n)
* steps held to tmax (10 ns): a longer step across a switching event can send Newton to NaN
tran 5n 118u 0 $&tmax
meas tran released find v(rst_n) at=24.9u
meas tran fall when v(rst_n)=0.5 fall=1 td=25u
let t_assert_us = (fall - 25e-6)*1e6

* drops: released just before, low 1 us after the drop begins
meas tran before1 find v(rst_n) at=39.9u
meas tran after1 find v(rst_n) at=41u
meas tran before2 find v(rst_n) at=61.9u
meas tran after2 find v(rst_n) at=63u
meas tran before3 find v(rst_n) at=83.9u
meas tran after3 find v(rst_n) at=85u
meas tran before4 find v(rst_n) at=105.9u
meas tran after4 find v(rst_n) at=107u
let drops_missed = (before1 lt 0.5 or after1 gt 0.5) + (before2 lt 0.5 or after2 gt 0.5) + (before3 lt 0.5 or after3 gt 0.5) + (before4 lt 0.5 or after4 gt 0.5)
print released t_assert_us drops_missed
.endc
.end
