* supply_ok: levels at which avdd_alive and dvdd_alive switch, and static current
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include ../build/xschem/supply_ok.spice
.param vdd=1.2 vrail=3.3

* rail up, down and up with the core supply on; then the core supply down and up;
* then the rail down and up with the core supply off, and the core supply last
vavdd avdd 0 pwl(0 0 10u {vrail} 20u {vrail} 30u 0 40u 0 50u {vrail} 95u {vrail} 105u 0 110u 0 120u {vrail})
vdvdd dvdd 0 pwl(0 {vdd} 55u {vdd} 65u 0 70u 0 80u {vdd} 85u {vdd} 90u 0 130u 0 135u {vdd} 140u {vdd})
xdut avdd dvdd por_n alive 0 supply_ok
cpor por_n 0 5f
calive alive 0 20f

.control
set num_threads=1
tran 20n 140u
meas tran avdd_alive_rise_v find v(avdd) when v(por_n)=0.54 rise=1
meas tran avdd_alive_fall_v find v(avdd) when v(por_n)=0.54 fall=1
meas tran dvdd_alive_fall_v find v(dvdd) when v(alive)=1.35 fall=1 td=55u
meas tran dvdd_alive_rise_v find v(dvdd) when v(alive)=1.35 rise=1 td=70u
* the core supply is off from 90 to 130 us while the rail goes down and up again
meas tran alive_dead_max_v max v(alive) from=91u to=130u
meas tran por_dead_max_v max v(por_n) from=91u to=130u
meas tran dvdd_alive_late_v find v(dvdd) when v(alive)=1.35 rise=1 td=130u
meas tran ia avg i(vavdd) from=15u to=20u
meas tran id avg i(vdvdd) from=15u to=20u
meas tran ia_dead avg i(vavdd) from=125u to=130u
let i_static_na = -(ia + id)*1e9
let i_rail_na = -ia*1e9
let i_rail_dead_na = -ia_dead*1e9
print i_static_na i_rail_na i_rail_dead_na
.endc
.end
