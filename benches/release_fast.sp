* release_fast: reset release after the rail is lost for 5 us and comes back in 1 us
* The release bench's last power-up alone, for the mismatch samples: the monitor first
* powers up in 10 us and runs, so the rail is lost from a released, calibrated state.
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
.param i_emi=0 t_emi=0 t_ovr=1 t_ovr_off=2 code_ovr=16 t_code=1 t_imon=1 tmax=5n
.csparam tmax={tmax}
vrefsup refsup avdd 0

* power-up in 10 us and release; rail lost in 1 us, held at 0 V for 5 us, back in 1 us
vdvdd dvdd_src 0 pwl(0 0 1u {vdd})
ven en_src 0 pwl(0 0 2u 0 2.001u {vdd})
vavdd avdd_src 0 pwl(0 0 10u {vrail} 20u {vrail} 21u 0 26u 0 27u {vrail} 42u {vrail})

.control
set num_threads=1
save v(avdd) v(rst_n)
* steps held to tmax (5 ns): a longer step across a switching event can send Newton to NaN,
* as 10 ns did in slow_cold sample 7 during the first power-up
tran 50n 42u 0 $&tmax
meas tran rise_first when v(rst_n)=0.5 rise=1
meas tran fall_lost when v(rst_n)=0.5 fall=1 td=20u
meas tran cross_fast when v(avdd)=3.05 rise=1 td=26u
meas tran rise_fast when v(rst_n)=0.5 rise=1 td=26u
let t_release_fast_us = (rise_fast - cross_fast)*1e6
print t_release_fast_us
.endc
.end
