* rectify: comparator alone, rail ramped through the falling trip with an injection on the rail and the tap
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.option seed=1 xtrtol=7 xmu=0.4
.include ../../build/xschem/comparator.spice
.param ratio=0.4 ibias=1u amp=50m freq=1meg tap_amp=20m tap_phase=0
.param vtop=3.06 vslow=3.005 vbottom=2.995 fast=20k rate=2k tsettle=0.5u tmax=5n
.param t1={tsettle} t2={t1 + (vtop - vslow)/fast} tstop={t2 + (vslow - vbottom)/rate}
.csparam tmax={tmax} tstop={tstop}

* rail: held, then down at fast and through the trip at rate (V/s), with the injection riding on it
* the ramp runs on past tstop, so that no breakpoint falls on the last step
vrail rail 0 pwl(0 {vtop} {t1} {vtop} {t2} {vslow} {tstop + 1u} {vbottom - rate*1u})
vinj avdd rail sin(0 {amp} {freq} 0 0 0)

* tap: the divider's ratio of the rail plus its own share of the injection, as the divider model gives it
etap tap_dc 0 rail 0 {ratio}
vtapinj tap tap_dc sin(0 {tap_amp} {freq} 0 0 {tap_phase})

* vref behind 10 kOhm, bias from an ideal sink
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
save v(comp_ok) v(avdd) v(rail)
tran $&tmax $&tstop 0 $&tmax
wrdata rectify.txt v(comp_ok) v(avdd) v(rail)
.endc
.end
