# dentil-sentry

dentil-sentry is a brown-out and power-on-reset monitor for the 3.3 V rail of
automotive body-controller chips, in IHP SG13G2. It holds the 1.2 V core in reset while
the rail is below 3.00 V. The comparator's offset is trimmed at the first rising
crossing of the rail, so the falling threshold holds 3.00 V within 25 mV over process,
temperature and mismatch, and it keeps that threshold while 1 MHz interference rides on
its 10 uA bias. The trim code is kept through power-down, so the monitor wakes from
`en` without recalibrating.

The rail is divided 2:3 by a string of rhigh units (the tap is 0.4 of the rail) and
compared with the 1.2 V reference by a PMOS-input two-stage comparator. A 5-bit current
DAC trims the comparator's offset, and a switched current adds about 50 mV of hysteresis
at the rail to the rising threshold only. The comparator's bias comes from a Redouté
feedback current mirror, whose loop holds the mirror node at low impedance, and whose
output gates are filtered so that interference on the bias input does not reach the bias
currents. A current-starved delay sets the reset release, and ctrl, a small synthesised
state machine on the 1.2 V core, runs the sequence and the successive-approximation
search.

![Layout of the core: mirror and comparator](core_layout.png)

The mirror and comparator are drawn as one core with common-centroid input and mirror
pairs (0.110 mm2 with their capacitors). The divider, delay, level shifters and
supply_ok are schematics, and ctrl goes through the kit's stock OpenROAD flow.

![ctrl after the stock OpenROAD flow](ctrl_routed.png)

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| avdd | supply | rail | monitored rail, 2.7 to 3.6 V, also the analog supply |
| dvdd | supply | core | 1.2 V core supply of ctrl and the level shifters |
| vss | supply | | ground |
| iref | input | rail | 10 uA reference current into the mirror, never driven above avdd (it is clamped about 0.6 V above avdd by a junction to the rail) |
| vref | input | rail | 1.2 V reference |
| clk | input | core | 10 MHz clock, stopped inside ctrl while idle |
| en | input | core | enable; low powers the analog blocks down with the code kept |
| trim_ovr | input | core | high uses trim_in in place of the searched code |
| trim_in[4:0] | input | core | override code, 16 is zero trim |
| imon_en | input | core | enables the bias monitor output |
| rst_n | output | core | reset, low while the rail is below the threshold or the monitor is not ready |
| ready | output | core | high once a search has completed (or under override) and the monitor is enabled |
| trim_out[4:0] | output | core | trim code in use |
| imon | output | rail | copy of the bias current, while imon_en is high |

## Operation

ctrl is held in reset while either supply is below its alive level (supply_ok). Out of
reset the code is the lowest-trip code, hysteresis is off and `rst_n` is low, so the
first rising detection comes below the trimmed rising threshold whatever the ramp rate.

Once `comp_ok` has been high for two clocks with `bias_ok` high, ctrl raises `cal`, which
ties both comparator inputs to vref, and searches the five trim bits MSB first. Each bit
takes five clocks: one with `eq`, which equalises the first stage, three to resolve and
one to take the decision. The search takes 2.5 us. It then lowers `cal`, raises
`hyst_en`, starts the delay and releases `rst_n` when `done` rises with `comp_ok` still
high. A low `comp_ok` asserts `rst_n` at once and returns ctrl to waiting, with the code
and hysteresis kept.

```
avdd     ___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____________/‾‾‾
comp_ok  _______/‾‾‾‾‾‾|search decisions|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________/‾‾‾‾
cal      _______________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________________________________________________
hyst_en  ________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
start    ________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____________/‾‾‾‾
done     ____________________________________________________/‾‾‾‾‾‾‾‾‾‾‾\_______________
rst_n    ____________________________________________________/‾‾‾‾‾‾‾‾‾‾‾\_______________
ready    ________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
                 |<-- 2.5 us -->|<----- about 3.3 us ----->|
```

`en` low powers the analog blocks down with the code kept, `rst_n` held and `ready`
low. `en` high powers them up with hysteresis off and no search, so the comparator trips
at the falling threshold, and `ready` rises within 3 us. Dropping `trim_ovr` before any
search has completed drops `ready` at once and sends the monitor through reset and a
search.

## Electrical characteristics

Figures are over the three corners (typical: tt, 27 C, 1.2 V core; slow_cold: ss, -40 C,
1.08 V, worst-case passives; fast_hot: ff, 125 C, 1.32 V, best-case passives), with a
3.3 V rail unless a row says otherwise, and over 10 fixed-seed mismatch samples where
the row has them. "extracted core" means the whole monitor with the core's extracted
netlist and every other block as its schematic. "model" means the Python model in
`model/monitor.py`, fitted from block runs at the same corner.

<!-- begin characteristics -->
<!-- end characteristics -->

## Threshold and trim

The falling threshold is the rail level at which the tap meets vref plus the
comparator's remaining offset, (vref + offset) / ratio. The model takes the divider ratio
from a DC run of the divider, the offset at code 16 and the trim step from DC sweeps of
the comparator at codes 16 and 17, and the late trip on a 2 mV/us ramp from a slow
transient ramp through the trip. It runs ctrl's search on the comparator's decisions in
calibration, which a transient of the core gives for each code after a high and after a
low decision.

Those decisions carry a dead band of about 2.5 trim steps either side of the balance.
`eq` equalises only the first stage, and within the three resolve clocks a small
difference does not pull the second stage back from the last decision. The search
therefore stops short of the balance on the side of its first decisions, which is the
one-sided residual that the trim_residual row shows over the mismatch samples.

## Noise

ngspice has no periodic noise analysis, so the noise is an estimate. A .noise analysis
of the divider, the comparator and the bench's 10 kOhm reference source, held at the
static falling trip with hysteresis off, gives the noise density at the first stage's
output from 10 Hz to 1 GHz. Its integral, divided by the rail-to-output gain at 10 Hz,
is the rms noise referred to the rail, which is the rms jitter of the trip in volts. The
rate of false trips with the rail held 50 mV above the falling threshold is Rice's rate
of crossings of that margin, whose frequency is the rms frequency of the output noise.

## Curves

![Falling threshold over the mismatch samples](threshold.png)

![Hysteresis over temperature](hysteresis.png)

![Release time against the rail's ramp rate](release.png)

The supply-injection sweep from 1 to 400 MHz and its transistor points are in the
injection report (`doc/injection.md`).
