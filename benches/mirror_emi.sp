* mirror_emi: feedback mirror alone, 5 uA at 1 MHz on the 10 uA input, quiet and injected windows at vrail
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/xschem/mirror.spice
.param vdd=1.2 vrail=3.3
.param i_emi=5u t_emi=80u

* rail ramps in 1 us and stays at vrail, enabled with it
vavdd avdd 0 pwl(0 0 1u {vrail})

* reference as in the harness: a pmos mirror on the rail, the injection beside it
biset pd 0 i=10u*tanh(v(pd)/0.1)
xpd pd pd avdd avdd sg13_hv_pmos w=4u l=2u ng=1
xpo iref_src pd avdd avdd sg13_hv_pmos w=4u l=2u ng=1
iemi 0 iref_src sin(0 {i_emi} 1meg {t_emi} 0 0)
viref iref_src iref 0

* loop closed as in the core, with its wire loads
xdut iref nb nb ib_cmp ib_dly avdd avdd 0 mirror
xw1 nb 0 cparasitic C=5f
xw2 ib_cmp 0 cparasitic C=5f

* outputs held where the comparator's pmos diode and the delay's cascode hold them at tt
vcmp cmp_hold 0 pwl(0 0 1u {vrail-1.03})
vcmpm cmp_hold ib_cmp 0
vdly dly_hold 0 pwl(0 0 1u 0.44)
vdlym dly_hold ib_dly 0

* the post's quiet window starts at 40 us, well after the bypass has opened, and its
* injected window 100 us after the injection starts, once the output filter has settled
.control
set num_threads=1
save i(vcmpm) i(vdlym)
tran 2n 220u 0 5n
wrdata mirror_emi.txt i(vcmpm) i(vdlym)
.endc
.end
