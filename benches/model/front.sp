* model front: divider ratio, comparator trips, bias sensitivity and the search's decisions
* included after the corner's header and the cells, with the rail at the falling threshold

.param vtrip_rail=3.0 vreference=1.2

* supplies
vavdd avdd 0 {vtrip_rail}

* reference current: a pmos mirror on the rail, a step beside it for the bias sensitivity
biset pd 0 i=10u*tanh(v(pd)/0.1)
xpd pd pd avdd avdd sg13_hv_pmos w=4u l=2u ng=1
xpo iref_src pd avdd avdd sg13_hv_pmos w=4u l=2u ng=1
istep 0 iref_src dc 0
viref iref_src iref 0

* vref behind 10 kOhm, tap behind the divider's 240 kOhm
vvref vref_src 0 {vreference}
rvref vref_src vref 10k
vtap tap_src 0 dc {vreference} pwl(0 {vreference} 1 {vreference})
rtap tap_src tap 240k
xwtap tap 0 cparasitic C=10f

* divider on the rail, enabled, loaded by its wire
xdiv avdd tap_div avdd 0 divider
xwdiv tap_div 0 cparasitic C=10f

* control levels at the rail, as the level shifters drive them, each behind 1 kOhm
vhyst hyst_src 0 {vtrip_rail}
vrel rel_src 0 {vtrip_rail}
vcal cal_src 0 0
veq eq_src 0 dc 0 pwl(0 0 1 0)
ven en_src 0 {vtrip_rail}
vimon_en imon_en_src 0 0
vtrim4 trim4_src 0 dc {vtrip_rail} pwl(0 {vtrip_rail} 1 {vtrip_rail})
vtrim3 trim3_src 0 dc 0 pwl(0 0 1 0)
vtrim2 trim2_src 0 dc 0 pwl(0 0 1 0)
vtrim1 trim1_src 0 dc 0 pwl(0 0 1 0)
vtrim0 trim0_src 0 dc 0 pwl(0 0 1 0)
rhyst hyst_src hyst_en 1k
rrel rel_src rel 1k
rcal cal_src cal 1k
req eq_src eq 1k
ren en_src en 1k
rimon_en imon_en_src imon_en 1k
rtrim4 trim4_src trim4 1k
rtrim3 trim3_src trim3 1k
rtrim2 trim2_src trim2 1k
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k
xwhyst hyst_en 0 cparasitic C=10f
xwrel rel 0 cparasitic C=10f
xwcal cal 0 cparasitic C=10f
xweq eq 0 cparasitic C=10f
xwen en 0 cparasitic C=20f
xwtrim4 trim4 0 cparasitic C=10f
xwtrim3 trim3 0 cparasitic C=10f
xwtrim2 trim2 0 cparasitic C=10f
xwtrim1 trim1 0 cparasitic C=10f
xwtrim0 trim0 0 cparasitic C=10f

xdut iref tap vref hyst_en rel cal eq trim4 trim3 trim2 trim1 trim0 imon_en en ib_dly comp_ok bias_ok imon avdd 0 core
xwcomp comp_ok 0 cparasitic C=10f
xwbias bias_ok 0 cparasitic C=10f
vimon imon 0 1.0

* ib_dly into the delay's input branch as it is while the delay runs
vdly dly_src ib_dly 0
xcascode dly_bias vref dly_src 0 sg13_hv_nmos w=1u l=1u ng=1
xbias1 dly_bias dly_bias avdd avdd sg13_hv_pmos w=0.5u l=8u ng=1
xbias2 dly_bias dly_bias avdd avdd sg13_hv_pmos w=0.5u l=8u ng=1
xbias3 dly_bias dly_bias avdd avdd sg13_hv_pmos w=0.5u l=8u ng=1
xbias4 dly_bias dly_bias avdd avdd sg13_hv_pmos w=0.5u l=8u ng=1

.control
set num_threads=1
option numdgt=8

* divider ratio at the falling threshold
op
let ratio = v(tap_div)/v(avdd)
let rail = v(avdd)
set rail = "$&rail"
let half = v(avdd)/2
set half = "$&half"
echo "ratio $&ratio" > front.txt
echo "rail $&rail" >> front.txt
let reference = v(vref_src)
set reference = "$&reference"
echo "vref $&reference" >> front.txt

* falling trips, a coarse sweep and then 2 uV steps around it
* The hysteresis is disarmed for the falls: armed, a sweep that starts inside the
* hysteresis band can settle on the low branch, and while comp_ok is high its current
* is off either way.
alter vhyst dc = 0
dc vtap 1.24 1.16 -0.1m
meas dc coarse when v(comp_ok)=$half fall=1
let high = coarse + 0.3m
let low = coarse - 0.3m
set high = "$&high"
set low = "$&low"
dc vtap $high $low -2u
meas dc fall16 when v(comp_ok)=$half fall=1
let offset = fall16 - $reference
echo "fall16 $&offset" >> front.txt
set fall16 = "$&fall16"

alter vtrim0 dc = $rail
dc vtap 1.24 1.16 -0.1m
meas dc coarse when v(comp_ok)=$half fall=1
let high = coarse + 0.3m
let low = coarse - 0.3m
set high = "$&high"
set low = "$&low"
dc vtap $high $low -2u
meas dc fall17 when v(comp_ok)=$half fall=1
let offset = fall17 - $reference
echo "fall17 $&offset" >> front.txt
alter vtrim0 dc = 0

* 500 nA more on the 10 uA input
alter istep dc = 500n
dc vtap 1.24 1.16 -0.1m
meas dc coarse when v(comp_ok)=$half fall=1
let high = coarse + 0.3m
let low = coarse - 0.3m
set high = "$&high"
set low = "$&low"
dc vtap $high $low -2u
meas dc fall16_step when v(comp_ok)=$half fall=1
let offset = fall16_step - $reference
echo "fall16_step $&offset" >> front.txt
echo "istep 500e-9" >> front.txt
alter istep dc = 0

* rising trip with the hysteresis current flowing while comp_ok is low
alter vhyst dc = $rail
dc vtap 1.16 1.24 0.1m
meas dc rise16 when v(comp_ok)=$half rise=1
let offset = rise16 - $reference
echo "rise16 $&offset" >> front.txt
set rise16 = "$&rise16"

* the fall at code 16 in time, as slow as the rail's ramp through the trip
* starts above the rising trip, so that comp_ok is high, and ramps at the rail's
* rate through 10 mV around the static fall
let tap_rate = 0.8k
let top = $rise16 + 5m
let start = $fall16 + 5m
let stop = $fall16 - 5m
let ramp = vector(8)
let ramp[0] = 0
let ramp[1] = top
let ramp[2] = 3u
let ramp[3] = top
let ramp[4] = 5u
let ramp[5] = start
let ramp[6] = 5u + 10m/tap_rate
let ramp[7] = stop
alter @vtap[pwl] = ramp
let tstop = ramp[6]
set tstop = "$&tstop"
echo "ramp_v_per_s $&tap_rate" >> front.txt
tran 10n $tstop 0 5n
meas tran fall16_ramp find v(tap_src) when v(comp_ok)=$half fall=1
let offset = fall16_ramp - $reference
echo "fall16_ramp $&offset" >> front.txt

* the search's decisions, both inputs on vref and hysteresis off
* each slot as in ctrl: one clock with eq, three to resolve, read at the fourth
* eq does not reset the second stage, so a small difference can leave comp_ok where the
* last decision put it: each code is tried after code 0 (comp_ok high) and after code 31 (low)
alter vhyst dc = 0
alter vcal dc = $rail
alter @vtap[pwl] = [ 0 1.2 1 1.2 ]
let slot = 500n
let edge = 1n
let first = 8
let codes = 20
let slots = 4*codes
let eqv = vector(8*slots)
let b4 = vector(4*slots)
let b3 = vector(4*slots)
let b2 = vector(4*slots)
let b1 = vector(4*slots)
let b0 = vector(4*slots)
let index = 0
while index < slots
  let phase = index - 4*floor(index/4)
  let code = (phase eq 0)*0 + (phase eq 2)*31 + (phase eq 1 or phase eq 3)*(first + floor(index/4))
  let t0 = index*slot
  let eqv[8*index] = t0
  let eqv[8*index+1] = 0
  let eqv[8*index+2] = t0 + edge
  let eqv[8*index+3] = $rail
  let eqv[8*index+4] = t0 + 100n
  let eqv[8*index+5] = $rail
  let eqv[8*index+6] = t0 + 100n + edge
  let eqv[8*index+7] = 0
  let b4[4*index] = t0
  let b4[4*index+2] = t0 + edge
  let b4[4*index+3] = $rail*(floor(code/16) - 2*floor(code/32))
  let b4[4*index+1] = b4[4*index+3 - 4*(index gt 0)]
  let b3[4*index] = t0
  let b3[4*index+2] = t0 + edge
  let b3[4*index+3] = $rail*(floor(code/8) - 2*floor(code/16))
  let b3[4*index+1] = b3[4*index+3 - 4*(index gt 0)]
  let b2[4*index] = t0
  let b2[4*index+2] = t0 + edge
  let b2[4*index+3] = $rail*(floor(code/4) - 2*floor(code/8))
  let b2[4*index+1] = b2[4*index+3 - 4*(index gt 0)]
  let b1[4*index] = t0
  let b1[4*index+2] = t0 + edge
  let b1[4*index+3] = $rail*(floor(code/2) - 2*floor(code/4))
  let b1[4*index+1] = b1[4*index+3 - 4*(index gt 0)]
  let b0[4*index] = t0
  let b0[4*index+2] = t0 + edge
  let b0[4*index+3] = $rail*(code - 2*floor(code/2))
  let b0[4*index+1] = b0[4*index+3 - 4*(index gt 0)]
  let index = index + 1
end
alter @veq[pwl] = eqv
alter @vtrim4[pwl] = b4
alter @vtrim3[pwl] = b3
alter @vtrim2[pwl] = b2
alter @vtrim1[pwl] = b1
alter @vtrim0[pwl] = b0
let tstop = slots*slot
set tstop = "$&tstop"
tran 10n $tstop 0 5n
let index = 0
while index < 80
  let at = index*500n + 400n
  set at = "$&at"
  meas tran decision find v(comp_ok) at=$at
  let level = decision/$rail
  let phase = index - 4*floor(index/4)
  let code = (phase eq 0)*0 + (phase eq 2)*31 + (phase eq 1 or phase eq 3)*(8 + floor(index/4))
  let after = (phase eq 1)*0 + (phase eq 3)*31 + (phase eq 0)*31 + (phase eq 2)*0
  echo "decision $&code $&after $&level" >> front.txt
  let index = index + 1
end
.endc
