* bias_dc: comparator alone, falling trip at the rail against its bias current
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.option seed=1 xtrtol=7 xmu=0.4
.include ../../build/xschem/comparator.spice
.param ratio=0.4 ibias=1u step=0.1
.csparam ibias_high={ibias*(1 + step)}

* rail swept, tap at the divider's ratio of it
vavdd avdd 0 3.05
etap tap 0 avdd 0 {ratio}
vvref vref_src 0 1.2
rvref vref_src vref 10k
iib ib 0 {ibias}

* hysteresis held off, as while comp_ok is high; the rest as the level shifters hold them
xdut tap vref ib hyst_en rel cal eq trim4 trim3 trim2 trim1 trim0 imon_en en comp_ok bias_ok imon avdd 0 comparator
vimon imon 0 1.0
xwok comp_ok 0 cparasitic C=10f
xwbias bias_ok 0 cparasitic C=10f
ren avdd en 1k
rrel avdd rel 1k
rtrim4 avdd trim4 1k
rhyst 0 hyst_en 1k
rcal 0 cal 1k
req 0 eq 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k
rimon_en 0 imon_en 1k

.control
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
dc vavdd 3.1 2.9 -0.05m
meas dc vfall_low find v(avdd) when v(comp_ok)=1.5 fall=1
alter iib dc = $&ibias_high
dc vavdd 3.1 2.9 -0.05m
meas dc vfall_high find v(avdd) when v(comp_ok)=1.5 fall=1
.endc
.end
