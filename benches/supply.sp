* supply: current from rail, core supply and reference input, enabled and then disabled, ctrl on the kit's cells
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../spice/monitor.spice
.include ../spice/core.spice
.include ../build/ctrl/ctrl_gates.spice
.include harness.spice
.param vdd=1.2 vrail=3.3
.param i_emi=0 t_emi=0 t_ovr=0 t_ovr_off=2 code_ovr=16 t_code=1 t_imon=1

* step control
* steps are held to 0.1 ns across every clock and en edge, the charge tolerance is set below a
* cell node's charge, and gear replaces the trapezoidal rule. The psp103 models have no Newton
* limiting, so a long step across the cells' switching runs away to NaN and every retry inherits it.
.option method=gear chgtol=1e-16
vedge edge 0 pwl(0n 0 19.7n 0 19.8n 1 19.9n 0 20n 1 20.1n 0 20.2n 1 20.3n 0 20.4n 1 20.5n 0 20.6n 1 20.7n 0 20.8n 1 20.9n 0 21n 1 21.1n 0 50n 0) r=0
vedge_en edge_en 0 pwl(0n 0 1999.7n 0 1999.8n 1 1999.9n 0 2000n 1 2000.1n 0 2000.2n 1 2000.3n 0 2000.4n 1 2000.5n 0 2000.6n 1 2000.7n 0 2000.8n 1 2000.9n 0 2001n 1 2001.1n 0 2001.2n 1 2001.3n 0 2001.4n 1 2001.5n 0 2001.6n 1 2001.7n 0 20999.7n 0 20999.8n 1 20999.9n 0 21000n 1 21000.1n 0 21000.2n 1 21000.3n 0 21000.4n 1 21000.5n 0 21000.6n 1 21000.7n 0 21000.8n 1 21000.9n 0 21001n 1 21001.1n 0 21001.2n 1 21001.3n 0 21001.4n 1 21001.5n 0 21001.6n 1 21001.7n 0)

* the reference mirror has a supply of its own, so only the iref pin's current counts
vrefsup refsup 0 {vrail}

* the trim override skips the search; enabled, then disabled with the code kept
vdvdd dvdd_src 0 pwl(0 0 1u {vdd})
ven en_src 0 pwl(0 0 2u 0 2.001u {vdd} 21u {vdd} 21.001u 0)
vavdd avdd_src 0 pwl(0 0 10u {vrail})

.control
set num_threads=1
save i(vavdd) i(vdvdd) i(viref) v(rst_n)
tran 50n 27u 0 10n
meas tran ia_on avg i(vavdd) from=18u to=20u
meas tran id_on avg i(vdvdd) from=18u to=20u
meas tran ir_on avg i(viref) from=18u to=20u
meas tran ia_off avg i(vavdd) from=25u to=27u
meas tran id_off avg i(vdvdd) from=25u to=27u
meas tran ir_off avg i(viref) from=25u to=27u
let i_enabled_ua = (ir_on - ia_on - id_on)*1e6
let i_disabled_na = (ir_off - ia_off - id_off)*1e9
print i_enabled_ua i_disabled_na
.endc
.end
