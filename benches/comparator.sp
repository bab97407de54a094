comparator block bench: resolution, hysteresis, trim step and supply current
.include ../build/xschem/comparator.spice
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2 vrail=3.3
.option method=gear reltol=1e-4

* supply, bias and reference
vavdd avdd 0 {vrail}
iib ib 0 1u
vref vref_src 0 1.2
rref vref_src vref 10k
vimon imon 0 1.0

* tap: code 0 and code 31 falling trips, then the rising and falling trips with hysteresis
vtap tap_src 0 pwl(0 1.25 3u 1.25 4u 1.1884 10u 1.1764 10.5u 1.1764 11.5u 1.25 12u 1.25
+ 13u 1.2225 19u 1.2105 20u 1.19 21u 1.212 29u 1.228 30u 1.24 31u 1.206 37u 1.194 44u 1.194)
rtap tap_src tap 240k

* trim code: 16, 0 from 3 us, 31 from 10.2 us, 16 from 19.2 us,
* then 31, 17, 0, 18 around the two equalize pulses
* The three fixed units on o1 during calibration put the balance between codes 17 and 18.
vtrim4 trim4_src 0 pwl(0 {vrail} 3u {vrail} 3.001u 0 10.2u 0 10.201u {vrail}
+ 41u {vrail} 41.001u 0 42.05u 0 42.051u {vrail})
vtrim3 trim3_src 0 pwl(0 0 10.2u 0 10.201u {vrail} 19.2u {vrail} 19.201u 0
+ 38u 0 38.001u {vrail} 39.05u {vrail} 39.051u 0)
vtrim2 trim2_src 0 pwl(0 0 10.2u 0 10.201u {vrail} 19.2u {vrail} 19.201u 0
+ 38u 0 38.001u {vrail} 39.05u {vrail} 39.051u 0)
vtrim1 trim1_src 0 pwl(0 0 10.2u 0 10.201u {vrail} 19.2u {vrail} 19.201u 0
+ 38u 0 38.001u {vrail} 39.05u {vrail} 39.051u 0 42.05u 0 42.051u {vrail})
vtrim0 trim0_src 0 pwl(0 0 10.2u 0 10.201u {vrail} 19.2u {vrail} 19.201u 0
+ 38u 0 38.001u {vrail} 41u {vrail} 41.001u 0)
rtrim4 trim4_src trim4 1k
rtrim3 trim3_src trim3 1k
rtrim2 trim2_src trim2 1k
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k

* control inputs
ven en_src 0 pwl(0 0 0.2u 0 0.201u {vrail})
vhyst hyst_src 0 pwl(0 0 19.2u 0 19.201u {vrail} 37.2u {vrail} 37.201u 0)
vrel rel_src 0 {vrail}
vcal cal_src 0 pwl(0 0 37.5u 0 37.501u {vrail})
veq eq_src 0 pwl(0 0 39u 0 39.001u {vrail} 39.5u {vrail} 39.501u 0
+ 42u 0 42.001u {vrail} 42.5u {vrail} 42.501u 0)
vimon_en imon_en_src 0 0
ren en_src en 1k
rhyst hyst_src hyst_en 1k
rrel rel_src rel 1k
rcal cal_src cal 1k
req eq_src eq 1k
rimon_en imon_en_src imon_en 1k

xdut tap vref ib hyst_en rel cal eq trim4 trim3 trim2 trim1 trim0 imon_en en comp_ok bias_ok imon
+ avdd 0 comparator
xload_ok comp_ok 0 cparasitic C=5f
xload_bias bias_ok 0 cparasitic C=5f

.control
save v(avdd) v(tap_src) v(vref_src) v(comp_ok) i(vavdd)
tran 2n 44u 0 5n

let half = 0.5 * v(avdd)[0]
let vin = v(tap_src) - v(vref_src)
let high = v(comp_ok) gt half
let low = 1 - high

* trips are read on the sources, because kickback through the input pair disturbs the pins
* as comp_ok switches; masked extremes give a value far outside the window if a crossing is missing
let w0 = (time ge 4u) * (time le 10u)
let trip0 = 0.5 * (vecmin(vin * w0 * high + (1 - w0 * high)) + vecmax(vin * w0 * low - (1 - w0 * low)))
let w31 = (time ge 13u) * (time le 19u)
let trip31 = 0.5 * (vecmin(vin * w31 * high + (1 - w31 * high)) + vecmax(vin * w31 * low - (1 - w31 * low)))
let wr = (time ge 21u) * (time le 29u)
let rise = 0.5 * (vecmin(vin * wr * high + (1 - wr * high)) + vecmax(vin * wr * low - (1 - wr * low)))
let wf = (time ge 31u) * (time le 37u)
let fall = 0.5 * (vecmin(vin * wf * high + (1 - wf * high)) + vecmax(vin * wf * low - (1 - wf * low)))

* the 1 mV difference is one trim step (about 1.1 mV) either side of code 16, with both inputs on vref
let wa = (time ge 39.5u) * (time le 41u)
let ta = vecmax((time - 39.5u) * wa * low)
let wb = (time ge 42.5u) * (time le 44u)
let tb = vecmax((time - 42.5u) * wb * high)

let t_resolve_ns = 1e9 * (ta + (tb - ta) * (tb gt ta))
let hyst_mv = 1e3 * (rise - fall)
let trim_lsb_mv = 1e3 * (trip31 - trip0) / 31
print t_resolve_ns hyst_mv trim_lsb_mv

* supply current on a uniform grid, with comp_ok high (2 to 3 us) and low (10 to 10.2 us)
linearize i(vavdd)
let supply = -1e6 * i(vavdd)
let whigh = (time ge 2u) * (time le 3u)
let wlow = (time ge 10u) * (time le 10.2u)
let i_high = mean(supply * whigh) / mean(whigh)
let i_low = mean(supply * wlow) / mean(wlow)
let i_avdd_ua = i_high + (i_low - i_high) * (i_low gt i_high)
print i_avdd_ua
.endc
.end
