* core_emi: the core alone with 5 uA at 1 MHz on its 10 uA input, quiet then injected at one rail level
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../spice/core.spice
.include ../build/xschem/mirror.spice
.include ../build/xschem/comparator.spice
.include ../build/xschem/ls_down.spice
.param vdd=1.2 vrail=3.3
.param i_emi=5u t_emi=22u vreference=1.2 overdrive=50m

* supplies
vavdd avdd 0 pwl(0 0 1u {vrail})
vdvdd dvdd 0 {vdd}

* reference current: a pmos mirror on the rail, injection beside it
biset pd 0 i=10u*tanh(v(pd)/0.1)
xpd pd pd avdd avdd sg13_hv_pmos w=4u l=2u ng=1
xpo iref_src pd avdd avdd sg13_hv_pmos w=4u l=2u ng=1
iemi 0 iref_src sin(0 {i_emi} 1meg {t_emi} 0 0)
viref iref_src iref 0

* vref behind 10 kOhm, tap behind the divider's 240 kOhm and rising with the rail
vvref vref_src 0 {vreference}
rvref vref_src vref 10k
vtap tap_src 0 pwl(0 0 1u {vreference + overdrive})
rtap tap_src tap 240k
xwtap tap 0 cparasitic C=10f

* released with hysteresis enabled and the trim at code 16, as the level shifters hold them
ven en_src 0 pwl(0 0 2u 0 2.001u {vrail})
ren en_src en 1k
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
xwhyst hyst_en 0 cparasitic C=10f
xwrel rel 0 cparasitic C=10f
xwcal cal 0 cparasitic C=10f
xweq eq 0 cparasitic C=10f
xwtrim4 trim4 0 cparasitic C=10f
xwtrim3 trim3 0 cparasitic C=10f
xwtrim2 trim2 0 cparasitic C=10f
xwtrim1 trim1 0 cparasitic C=10f
xwtrim0 trim0 0 cparasitic C=10f
xwimon_en imon_en 0 cparasitic C=10f

xdut iref tap vref hyst_en rel cal eq trim4 trim3 trim2 trim1 trim0 imon_en en ib_dly comp_ok bias_ok imon avdd 0 core

* comp_ok and bias_ok into their level shifters, imon into a node held at 1 V
xdncomp comp_ok comp_d dvdd 0 ls_down
xdnbias bias_ok bias_d dvdd 0 ls_down
xwcomp comp_ok 0 cparasitic C=10f
xwbias bias_ok 0 cparasitic C=10f
ccomp_d comp_d 0 5f
cbias_d bias_d 0 5f
vimon imon 0 1.0

* ib_dly into the delay's input branch as it is while the delay runs, so that this output carries current
vdly dly_src ib_dly 0
xwdly ib_dly 0 cparasitic C=10f
xcascode dly_bias vref dly_src 0 sg13_hv_nmos w=1u l=1u ng=1
xbias1 dly_bias dly_bias avdd avdd sg13_hv_pmos w=0.5u l=8u ng=1
xbias2 dly_bias dly_bias avdd avdd sg13_hv_pmos w=0.5u l=8u ng=1
xbias3 dly_bias dly_bias avdd avdd sg13_hv_pmos w=0.5u l=8u ng=1
xbias4 dly_bias dly_bias avdd avdd sg13_hv_pmos w=0.5u l=8u ng=1

.control
set num_threads=1
save i(vdly) v(comp_ok) v(avdd)
tran 10n 42u 0 10n
wrdata core_emi_dly.txt i(vdly)
wrdata core_emi_comp.txt v(comp_ok) v(avdd)
.endc
.end
