* model noise: the front end held at its falling trip, noise at the first stage's output
* included after the corner's header, the cells and .param vnoise_rail, the rail that puts
* the tap on the static trip at code 16

* the rail, also the input that the noise is referred to
vrail avdd 0 dc {vnoise_rail} ac 1

* reference current as in the harness, vref behind 10 kOhm
biset pd 0 i=10u*tanh(v(pd)/0.1)
xpd pd pd avdd avdd sg13_hv_pmos w=4u l=2u ng=1
xpo iref pd avdd avdd sg13_hv_pmos w=4u l=2u ng=1
vvref vref_src 0 1.2
rvref vref_src vref 10k

* divider on the rail into the comparator
xdiv avdd tap avdd 0 divider
xwtap tap 0 cparasitic C=10f

* code 16, hysteresis off, as the comparator sits once the rail has come down to its trip
rhyst 0 hyst_en 1k
rrel avdd rel 1k
rcal 0 cal 1k
req 0 eq 1k
ren avdd en 1k
rimon_en 0 imon_en 1k
rtrim4 avdd trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

xdut iref tap vref hyst_en rel cal eq trim4 trim3 trim2 trim1 trim0 imon_en en ib_dly comp_ok bias_ok imon avdd 0 core
xwcomp comp_ok 0 cparasitic C=10f
vimon imon 0 1.0

* ib_dly into the delay's input branch as it is while the delay runs
vdly dly_src ib_dly 0
xcascode dly_bias vref dly_src 0 sg13_hv_nmos w=1u l=1u ng=1
xbias1 dly_bias dly_bias avdd avdd sg13_hv_pmos w=0.5u l=8u ng=1
xbias2 dly_bias dly_bias avdd avdd sg13_hv_pmos w=0.5u l=8u ng=1
xbias3 dly_bias dly_bias avdd avdd sg13_hv_pmos w=0.5u l=8u ng=1
xbias4 dly_bias dly_bias avdd avdd sg13_hv_pmos w=0.5u l=8u ng=1
