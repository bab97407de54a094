* path_tran: divider and core with an injection on avdd, a ramp through the falling trip, then a hold above it
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.option seed=1 xtrtol=7 xmu=0.4
.include ../../spice/core.spice
.include ../../build/xschem/divider.spice
.include ../../build/xschem/mirror.spice
.include ../../build/xschem/comparator.spice
.param amp=0 freq=1meg vtop=3.08 vslow=3.01 vbottom=2.99 vhold=3.05 vrearm=3.3
.param fast=20k rate=2k tsettle=1u thold=20u tmax=2n
.param t1={tsettle} t2={t1 + (vtop - vslow)/fast} t3={t2 + (vslow - vbottom)/rate}
.param t4={t3 + 1u} t5={t4 + 1u} t6={t5 + 1u} tstop={t6 + 0.5u + thold}
.csparam tmax={tmax} tstop={tstop}

* rail: fast then slow down through the trip, back up to re-arm the hysteresis, down to the hold level
* the last point lies past tstop, so that no breakpoint falls on the last step
vrail rail 0 pwl(0 {vtop} {t1} {vtop} {t2} {vslow} {t3} {vbottom} {t4} {vrearm} {t5} {vrearm}
+ {t6} {vhold} {tstop + 1u} {vhold})
vinj avdd rail sin(0 {amp} {freq} 0 0 0)

* reference current: the bench's pmos mirror on the rail
biset pd 0 i=10u*tanh(v(pd)/0.1)
xpd pd pd avdd avdd sg13_hv_pmos w=4u l=2u ng=1
xpo iref pd avdd avdd sg13_hv_pmos w=4u l=2u ng=1

* vref behind 10 kOhm
vvref vref_src 0 1.2
rvref vref_src vref 10k

* divider and core, enabled from the start; the operating point is the settled state
xdiv avdd tap en 0 divider
xwtap tap 0 cparasitic C=10f
xdut iref tap vref hyst_en rel cal eq trim4 trim3 trim2 trim1 trim0 imon_en en ib_dly comp_ok bias_ok imon avdd 0 core
vdly ib_dly 0 0.44
vimon imon 0 1.0
xwok comp_ok 0 cparasitic C=10f
xwbias bias_ok 0 cparasitic C=10f

* controls as the level shifters hold them: high ones follow the rail, hysteresis on, code 16
ren avdd en 1k
rhyst avdd hyst_en 1k
rrel avdd rel 1k
rtrim4 avdd trim4 1k
rcal 0 cal 1k
req 0 eq 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k
rimon_en 0 imon_en 1k
xwen en 0 cparasitic C=20f

.control
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
save v(comp_ok) v(avdd) v(rail) v(xdut.xcmp.gp) v(vref)
tran $&tmax $&tstop 0 $&tmax
wrdata path_tran.txt v(comp_ok) v(avdd) v(rail) v(xdut.xcmp.gp) v(vref)
.endc
.end
