* wake: sleep and wake with the trim kept, with the filter node discharged, after sleeps of 0.3 and 1 us, at vfall + 20 mV, and below vfall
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

* release, sleep with the filter drained, sleeps of 0.3 and 1 us, slow fall for vfall, release,
* hold at vfall + 20 mV, sleep again, a fall to 2.90 V in sleep
* The short sleeps end before the comparator's bias detector has recovered from power-down.
vdvdd dvdd_src 0 pwl(0 0 1u {vdd})
ven en_src 0 pwl(0 0 2u 0 2.001u {vdd} 25u {vdd} 25.001u 0 30u 0 30.001u {vdd}
+ 33u {vdd} 33.001u 0 33.3u 0 33.301u {vdd} 40u {vdd} 40.001u 0 41u 0 41.001u {vdd}
+ 92u {vdd} 92.001u 0 97u 0 97.001u {vdd} 100u {vdd} 100.001u 0 105u 0 105.001u {vdd})
vrailpwl railpwl 0 pwl(0 0 10u {vrail} 48u {vrail} 49u 3.03 79u 2.97 80u 2.97 81u 3.12 110u 3.12)

* bench sample-and-hold: follows the rail while comp_ok is high in the slow fall, and keeps the trip
bsample sample 0 v=(time > 49u && time < 79u && v(xdut.comp_d) > 0.5) ? 1 : 0
ssample railpwl held sample 0 sampleswitch
.model sampleswitch sw vt=0.5 vh=0.1 ron=1k roff=1e15
csample held 0 10p
bavdd avdd_src 0 v=v(railpwl) + (v(held) + 0.02 - v(railpwl))*min(max((time - 88u)/1u, 0), 1) -
+ (v(held) + 0.02 - 2.9)*min(max((time - 101u)/1u, 0), 1)

* bench switch that drains the filter node while asleep. The schematic names the node
* xmirror.x, the extracted core xmirror_x (signoff renames only the deck's own instances'
* nets), so one switch sits on each name and the other's node is a stray of its own.
vdrain drain 0 pwl(0 0 25.5u 0 25.501u 1 29u 1 29.001u 0)
sdrain xdut.xcore.xmirror.x 0 drain 0 drainswitch
sdrain_drawn xdut.xcore.xmirror_x 0 drain 0 drainswitch
.model drainswitch sw vt=0.5 ron=10k roff=1e12

.control
set num_threads=1
save v(avdd) v(rst_n) v(ready) v(xdut.comp_d) v(xdut.cal_d) v(trim_out4) v(trim_out3) v(trim_out2) v(trim_out1) v(trim_out0)
* steps held to tmax (5 ns): a longer step across a switching event can send Newton to NaN,
* as 10 ns did at slow_cold at the low-rail assertion
tran 50n 110u 0 $&tmax
meas tran vfall find v(avdd) when v(xdut.comp_d)=0.5 fall=1 td=49u
meas tran vhold find v(avdd) at=99u
let bits = v(trim_out4)*16 + v(trim_out3)*8 + v(trim_out2)*4 + v(trim_out1)*2 + v(trim_out0)
meas tran code_before find bits at=24u
meas tran code_after find bits at=109.5u
meas tran ready_1 when v(ready)=0.5 rise=1 td=30u
meas tran ready_short when v(ready)=0.5 rise=1 td=33.3u
meas tran ready_1us when v(ready)=0.5 rise=1 td=41u
meas tran ready_2 when v(ready)=0.5 rise=1 td=97u
meas tran cal_max max v(xdut.cal_d) from=25u to=110u
meas tran rst_min_1 min v(rst_n) from=20u to=32.9u
meas tran rst_min_short min v(rst_n) from=32.9u to=39.9u
meas tran rst_min_1us min v(rst_n) from=39.9u to=48u
meas tran rst_min_2 min v(rst_n) from=88u to=100.5u
meas tran rst_fall_low when v(rst_n)=0.5 fall=1 td=105u
let t_wake_us = (ready_1 - 30e-6)*1e6
print t_wake_us
let t_wake_us = (ready_short - 33.3e-6)*1e6
print t_wake_us
let t_wake_us = (ready_1us - 41e-6)*1e6
print t_wake_us
let t_wake_us = (ready_2 - 97e-6)*1e6
print t_wake_us
let t_wake_assert_us = (rst_fall_low - 105e-6)*1e6
print t_wake_assert_us
let trim_kept = (abs(code_after - code_before) lt 0.5) and (cal_max lt 0.5)
let wake_resets = (rst_min_1 lt 0.5) + (rst_min_short lt 0.5) + (rst_min_1us lt 0.5) + (rst_min_2 lt 0.5)
print vfall vhold trim_kept wake_resets
.endc
.end
