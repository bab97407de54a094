* levels: divider ratio and level shifters at vrail
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/xschem/supply_ok.spice
.include ../build/xschem/divider.spice
.include ../build/xschem/ls_up.spice
.include ../build/xschem/ls_down.spice
.param vdd=1.2 vrail=3.3

* supplies and supply_ok
vavdd avdd 0 pwl(0 0 1u {vrail})
vdvdd dvdd 0 {vdd}
xsok avdd dvdd por_n dvdd_alive 0 supply_ok
xw1 dvdd_alive 0 cparasitic C=20f
xw2 por_n 0 cparasitic C=5f

* ls_up onto the divider enable
ven en_src 0 pwl(0 0 4u 0 4.001u {vdd} 8u {vdd} 8.001u 0)
ren en_src en_d 1k
xup en_d en_a dvdd_alive dvdd avdd 0 ls_up
xw3 en_a 0 cparasitic C=20f
xdiv avdd tap en_a 0 divider
xw4 tap 0 cparasitic C=10f

* ls_down into a logic input
vcmp cmp_src 0 pwl(0 0 5u 0 5.001u {vrail} 7u {vrail} 7.001u 0)
rcmp cmp_src comp_a 1k
xw5 comp_a 0 cparasitic C=10f
xdn comp_a comp_d dvdd 0 ls_down
xw6 comp_d 0 cparasitic C=5f

.csparam half_rail={vrail/2} half_core={vdd/2}

.control
* osdi models for a plain ngspice run
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
set num_threads=1
save v(avdd) v(dvdd) v(en_d) v(en_a) v(tap) v(comp_a) v(comp_d)
tran 0.5n 10u 0 1n

* threshold set by the ratio alone
meas tran tap_dc avg v(tap) from=6u to=7.5u
meas tran avdd_dc avg v(avdd) from=6u to=7.5u
let ratio = tap_dc/avdd_dc
let vth_ratio_v = 1.2/ratio

* shifter delays and levels
meas tran t_up_rise trig v(en_d) val=half_core rise=1 targ v(en_a) val=half_rail rise=1
meas tran t_up_fall trig v(en_d) val=half_core fall=1 targ v(en_a) val=half_rail fall=1
meas tran t_down_rise trig v(comp_a) val=half_rail rise=1 targ v(comp_d) val=half_core rise=1
meas tran t_down_fall trig v(comp_a) val=half_rail fall=1 targ v(comp_d) val=half_core fall=1
meas tran up_high find v(en_a) at=7.9u
meas tran up_low find v(en_a) at=9.9u
meas tran down_high find v(comp_d) at=6.9u
meas tran down_low find v(comp_d) at=9.9u
* slower edge of each shifter
let t_up_ns = 1e9*(t_up_rise + (t_up_fall - t_up_rise)*(t_up_fall gt t_up_rise))
let t_down_ns = 1e9*(t_down_rise + (t_down_fall - t_down_rise)*(t_down_fall gt t_down_rise))

* swings relative to the supply
let up_swing = (up_high - up_low)/avdd_dc
let down_swing = (down_high - down_low)/v(dvdd)[0]
print ratio vth_ratio_v t_up_ns t_down_ns up_swing down_swing
.endc
.end
