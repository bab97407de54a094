* path_ac: divider, mirror and comparator at the rail's hold level, small-signal response to avdd
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.option seed=1 xtrtol=7 xmu=0.4
.include ../../build/xschem/divider.spice
.include ../../build/xschem/mirror.spice
.include ../../build/xschem/comparator.spice
.param vhold=3.05 fstart=100k fstop=1g
.csparam fstart={fstart} fstop={fstop}

* rail with its ac drive
vavdd avdd 0 dc {vhold} ac 1

* reference current: the bench's pmos mirror on the rail
biset pd 0 i=10u*tanh(v(pd)/0.1)
xpd pd pd avdd avdd sg13_hv_pmos w=4u l=2u ng=1
xpo iref pd avdd avdd sg13_hv_pmos w=4u l=2u ng=1

* vref behind 10 kOhm
vvref vref_src 0 1.2
rvref vref_src vref 10k

* divider, enabled, loaded by its wire; its ground pin carries the string current at dc
xdiv avdd tap en dvss divider
vdvss dvss 0 0
xwtap tap 0 cparasitic C=10f

* mirror and comparator as in the core, with the comparator's bias current brought out
xmirror iref nb nb ib_m ib_dly en avdd 0 mirror
vib ib_c ib_m 0
xcmp tap vref ib_c hyst_en rel cal eq trim4 trim3 trim2 trim1 trim0 imon_en en comp_ok bias_ok imon avdd 0 comparator
xwnb nb 0 cparasitic C=5f
vdly ib_dly 0 0.44
vimon imon 0 1.0
xwok comp_ok 0 cparasitic C=10f
xwbias bias_ok 0 cparasitic C=10f

* controls as the level shifters hold them: high ones follow the rail, code 16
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

.control
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
op
let ratio = v(tap)/v(avdd)
let r_divider = v(avdd)/i(vdvss)
let ib_dc = i(vib)
let comp_ok_dc = v(comp_ok)
print ratio r_divider ib_dc comp_ok_dc
ac dec 20 $&fstart $&fstop
let tap_re = real(v(tap))
let tap_im = imag(v(tap))
let gp_re = real(v(xcmp.gp))
let gp_im = imag(v(xcmp.gp))
let vref_re = real(v(vref))
let vref_im = imag(v(vref))
let ib_re = real(i(vib))
let ib_im = imag(i(vib))
wrdata path_ac.txt tap_re tap_im gp_re gp_im vref_re vref_im ib_re ib_im
.endc
.end
