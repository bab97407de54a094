* emi: 5 uA at 1 MHz on the 10 uA reference input, with the code found while quiet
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
.param i_emi=5u t_emi=87u t_ovr=1 t_ovr_off=2 code_ovr=16 t_code=1 t_imon=0.5u tmax=10n
.csparam tmax={tmax}
vrefsup refsup avdd 0

* quiet vfall, back to vrail, quiet window; injection on, injected vfall, back to vrail, injected
* window; then held at vfall + 50 mV for 50 periods
* Both windows open 10 us after the same rail excursion, because each excursion leaves a shift in
* the mirror's output that decays with its 15 us gate filter.
vdvdd dvdd_src 0 pwl(0 0 1u {vdd})
ven en_src 0 pwl(0 0 2u 0 2.001u {vdd})
vrailpwl railpwl 0 pwl(0 0 10u {vrail} 33u {vrail} 34u 3.03 64u 2.97 65u 2.97 66u {vrail}
+ 100u {vrail} 101u 3.03 131u 2.97 132u 2.97 133u {vrail} 208u {vrail})

* bench sample-and-hold: keeps the rail at the quiet falling trip
bsample sample 0 v=(time > 34u && time < 64u && v(xdut.comp_d) > 0.5) ? 1 : 0
ssample railpwl held sample 0 sampleswitch
.model sampleswitch sw vt=0.5 vh=0.1 ron=1k roff=1e15
csample held 0 10p
bavdd avdd_src 0 v=v(railpwl) + (v(held) + 0.05 - v(railpwl))*min(max((time - 155u)/1u, 0), 1)

.control
set num_threads=1
save v(avdd) v(rst_n) v(xdut.comp_d) i(vimonm)
* steps held to tmax (10 ns): a longer step across a switching event can send Newton to NaN
tran 50n 208u 0 $&tmax
meas tran vfall_quiet find v(avdd) when v(xdut.comp_d)=0.5 fall=1 td=34u
meas tran vfall_injected find v(avdd) when v(xdut.comp_d)=0.5 fall=1 td=101u
meas tran vhold find v(avdd) at=180u
let vfall_shift_mv = abs(vfall_injected - vfall_quiet)*1000
print vfall_quiet vfall_injected vhold vfall_shift_mv
wrdata emi_imon.txt i(vimonm)
wrdata emi_rst.txt v(rst_n)
.endc
.end
