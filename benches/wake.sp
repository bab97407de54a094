* wake: sleep and wake with the trim kept, once with the filter node discharged, once at vfall + 20 mV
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
.param i_emi=0 t_emi=0 t_ovr=1 t_ovr_off=2 code_ovr=16 t_code=1 t_imon=1
vrefsup refsup avdd 0

* release, sleep with the filter drained, slow fall for vfall, release, hold at vfall + 20 mV, sleep again
vdvdd dvdd_src 0 pwl(0 0 1u {vdd})
ven en_src 0 pwl(0 0 2u 0 2.001u {vdd} 25u {vdd} 25.001u 0 30u 0 30.001u {vdd} 80u {vdd} 80.001u 0 85u 0 85.001u {vdd})
vrailpwl railpwl 0 pwl(0 0 10u {vrail} 36u {vrail} 37u 3.03 67u 2.97 68u 2.97 69u 3.12 100u 3.12)

* bench sample-and-hold: follows the rail while comp_ok is high in the slow fall, and keeps the trip
bsample sample 0 v=(time > 37u && time < 67u && v(xdut.comp_d) > 0.5) ? 1 : 0
ssample railpwl held sample 0 sampleswitch
.model sampleswitch sw vt=0.5 vh=0.1 ron=1k roff=1e15
csample held 0 10p
bavdd avdd_src 0 v=v(railpwl) + (v(held) + 0.02 - v(railpwl))*min(max((time - 76u)/1u, 0), 1)

* bench switch that drains the filter node while asleep
vdrain drain 0 pwl(0 0 25.5u 0 25.501u 1 29u 1 29.001u 0)
sdrain xdut.xcore.xmirror.x 0 drain 0 drainswitch
.model drainswitch sw vt=0.5 ron=10k roff=1e12

.control
set num_threads=1
save v(avdd) v(rst_n) v(ready) v(xdut.comp_d) v(xdut.cal_d) v(trim_out4) v(trim_out3) v(trim_out2) v(trim_out1) v(trim_out0)
* steps held to 5 ns: a longer step across a switching event can send Newton to NaN
tran 50n 100u 0 5n
meas tran vfall find v(avdd) when v(xdut.comp_d)=0.5 fall=1 td=37u
meas tran vhold find v(avdd) at=90u
let bits = v(trim_out4)*16 + v(trim_out3)*8 + v(trim_out2)*4 + v(trim_out1)*2 + v(trim_out0)
meas tran code_before find bits at=24u
meas tran code_after find bits at=99u
meas tran ready_1 when v(ready)=0.5 rise=1 td=30u
meas tran ready_2 when v(ready)=0.5 rise=1 td=85u
meas tran cal_max max v(xdut.cal_d) from=25u to=100u
meas tran rst_min_1 min v(rst_n) from=20u to=36u
meas tran rst_min_2 min v(rst_n) from=76u to=100u
let t_wake_us = (ready_1 - 30e-6)*1e6
print t_wake_us
let t_wake_us = (ready_2 - 85e-6)*1e6
print t_wake_us
let trim_kept = (abs(code_after - code_before) lt 0.5) and (cal_max lt 0.5)
let wake_resets = (rst_min_1 lt 0.5) + (rst_min_2 lt 0.5)
print vfall vhold trim_kept wake_resets
.endc
.end
