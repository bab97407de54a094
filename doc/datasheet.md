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
pairs (0.110 mm2 with their capacitors, as `layout/core.py` draws them). The divider, delay, level shifters and
supply_ok are schematics, and ctrl goes through the kit's stock OpenROAD flow.

![ctrl after the stock OpenROAD flow](ctrl_routed.png)

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| avdd | supply | rail | monitored rail, 2.7 to 3.6 V, also the analog supply |
| dvdd | supply | core | 1.2 V core supply of ctrl and the level shifters |
| vss | supply | | ground |
| iref | input | rail | 10 uA reference current into the mirror, never driven above avdd (it is clamped about 0.6 V above avdd by a junction to the rail, as the supply bench's trace showed) |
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
high. The delay block alone takes 3.02 to 3.56 us over the corners (delay bench, CI run
at 5b1c57d). A low `comp_ok` asserts `rst_n` at once and returns ctrl to waiting, with the code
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
                 |<-- 2.5 us -->|<---- 3.0 to 3.6 us ----->|
```

`en` low powers the analog blocks down with the code kept, `rst_n` held and `ready` low.
`en` high powers them up with hysteresis off and no search, so the comparator trips at the
falling threshold. `rst_n` stays held until `comp_ok` and `bias_ok` both read high, and
then `ready` rises and `comp_ok` takes over, within 3 us. Where `comp_ok` never reads
high, ctrl hands over 2.0 us after the analog blocks are powered, which asserts `rst_n`.
After a sleep, though, the divider's tap starts near the rail and reads high until it has
settled, so a brown-out that began in sleep is reported up to 4.4 us after `en` rises
(wake bench at slow_cold, CI run at 5b1c57d). Dropping `trim_ovr` before any search has
completed drops `ready` at once and sends the monitor through reset and a search.

## Electrical characteristics

Figures are over the three corners (typical: tt, 27 C, 1.2 V core; slow_cold: ss, -40 C,
1.08 V, worst-case passives; fast_hot: ff, 125 C, 1.32 V, best-case passives), with a
3.3 V rail unless a row says otherwise, and over 10 fixed-seed mismatch samples where
the row has them. "extracted core" means the whole monitor with the core's extracted
netlist and every other block as its schematic. "model" means the Python model in
`model/monitor.py`, fitted from block runs at the same corner.

<!-- begin characteristics -->
<!-- generated by model/datasheet.py from the values of the CI run at 5b1c57d; do not edit by hand -->

| parameter | min | typ | max | unit | limit | netlist |
|---|---|---|---|---|---|---|
| Falling threshold after trim | 2.994 | 2.999 | 3.01 | V | 2.975 to 3.025 V | extracted core, 29 runs (29 mismatch samples) |
| Falling threshold before trim | 2.988 | 2.998 | 3.004 | V | reported | extracted core, 29 runs (29 mismatch samples) |
| Hysteresis on 2 mV/us ramps (rising minus falling threshold) | 48.14 | 50.36 | 54.74 | mV | 30 to 70 mV | extracted core, 3 runs |
| Offset left by the search, in trim steps | -2.066 | -0.3638 | 4.113 |  | -0.75 to 0.75 | extracted core, 29 runs (29 mismatch samples) |
| Reset release after the rising crossing, 10 us power-up | 6.382 | 6.584 | 6.782 | us | 3 to 8 us | extracted core, 3 runs |
| Reset release after the rising crossing, 5 mV/us ramp | 3.619 | 3.988 | 4.226 | us | 3 to 8 us | extracted core, 3 runs |
| Reset release after the rising crossing, 1 us power-up | 7.105 | 7.307 | 7.605 | us | 3 to 8 us | extracted core, 3 runs |
| Reset release after a 1 us power-up, over mismatch | 7.4 |  | 7.8 | us | 3 to 8 us | extracted core, 10 runs (10 mismatch samples) |
| Wake from enable, trim kept | 1.126 | 1.625 | 1.927 | us | under 3 us | extracted core, 12 runs |
| Reset asserted on wake after the rail fell to 2.90 V in sleep | 2.332 | 3.259 | 4.38 | us | under 3 us | extracted core, 3 runs |
| Reset asserted after a 10 ns step from 3.10 to 2.90 V | 0.2706 | 0.3541 | 0.481 | us | under 1 us | extracted core, 3 runs |
| Supply current, enabled | 24.06 | 24.06 | 34.66 | uA | at most 45 uA | extracted core, 3 runs |
| Supply current, disabled, trim kept | 39.05 | 40.39 | 40.49 | nA | at most 200 nA | extracted core, 3 runs |
| Mirror output DC shift, 5 uA at 1 MHz on the 10 uA input | 3.031 | 3.422 | 3.422 | nA | under 50 nA | extracted core, 3 runs |
| Falling threshold shift with the injection | 0.001 | 0.042 | 0.042 | mV | under 5 mV | extracted core, 3 runs |
| Resets at vfall + 50 mV with the injection | 0 | 0 | 0 |  | 0 | extracted core, 3 runs |
| Mirror loop phase margin, rail 2.7 and 3.6 V | 98.77 | 99.2 | 99.2 | deg | over 45 deg | schematic, 6 runs |
| Bias start-up after a 1 us rail ramp | 2.615 | 2.615 | 2.696 | us | under 5 us | schematic, 3 runs |
| Comparator resolution, 1 mV either sign | 156.4 | 197.6 | 239.6 | ns | under 300 ns | schematic, 3 runs |
| Release delay of the block alone | 3.018 | 3.283 | 3.563 | us | 2.8 to 3.8 us | schematic, 3 runs |
| Falling threshold after trim, model | 2.997 | 2.998 | 2.998 | V | 2.975 to 3.025 V | model, 3 runs |
| Model against transistors on the falling threshold | 0.08321 | 0.1569 | 0.1569 | mV | within 5 mV | model, 3 runs |
| Hysteresis on a 2 mV/us ramp, model | 48.04 | 50.25 | 55.84 | mV | reported | model, 3 runs |
| Falling threshold shift with the injection, model | 0.002108 | 0.002507 | 0.003113 | mV | reported | model, 3 runs |
| rms noise referred to the rail, estimate from .noise | 72.4 | 74.21 | 118.2 | uV | reported | model, 3 runs |
| False trips at vfall + 50 mV, power of ten per second, estimate | -1.036e+05 | -9.857e+04 | -3.883e+04 |  | reported | model, 3 runs |
<!-- end characteristics -->

Hysteresis is read on 2 mV/us ramps, where the comparator's delay lowers the falling trip
and raises the rising one, so a slower rail sees a smaller hysteresis. Reset assertion is
read on a 10 ns step from 3.10 to 2.90 V, and a step from a higher rail asserts later,
because the comparator's output has further to slew.

## Threshold and trim

The falling threshold is the rail level at which the tap meets vref plus the
comparator's remaining offset, (vref + offset) / ratio. The model takes the divider ratio
from a DC run of the divider, the offset at code 16 and the trim step from DC sweeps of
the comparator at codes 16 and 17, and the late trip on a 2 mV/us ramp from a slow
transient ramp through the trip. It runs ctrl's search on the comparator's decisions in
calibration, which a transient of the core gives for each code after a high and after a
low decision.

Those decisions carry a dead band of 2.5 to 4.5 mV at the input, 2 to 4 trim steps,
either side of the balance (model bench at the three corners, CI run at 34aca76).
`eq` equalises only the first stage. The first stage resolves the right sign within the
three resolve clocks, but the second stage's output starts from the rail of the last
decision and does not slew past its threshold in time for a small difference. The search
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

The release points at 0.33 and 3.3 V/us are power-ups from 0 V in 10 us and 1 us, each with
its search. The point at 5 mV/us is the recovery from a brown-out, with the code kept, so it
has no search. The release rows hold for a rail that rises from 0 V in 1 us or longer. A
power-up in 0.1 us releases later than 8 us at slow_cold (8.23 us, with 7.93 us at typical
and 7.73 us at fast_hot, in one ngspice run at each corner of the wake bench's deck with its
stimulus replaced by that power-up, extracted core, commit 7c9b567), because the bias
start-up then falls inside the counted time.

![DC shift and false-reset margin against the injection's frequency, 50 mV on avdd](injection.png)

The supply-injection sweep puts 50 mV of ripple on avdd from 1 to 400 MHz, with the
rail held 50 mV above the falling threshold. The model's rectified DC shift stays below
0.31 mV, and agrees with the transistor point at 100 MHz (-0.094 against -0.108 mV). Its
margin takes the whole ripple at the input pair, so it is a bound: negative from 1 to
116 MHz, where the tap follows avdd at up to 0.8 through the divider's capacitance,
while neither transistor point (1 and 100 MHz) showed a false reset. At 1 MHz the
comparator follows the ripple, and the falling trip comes 21 mV high. The sweep is
schematic at the typical corner, and its record is the injection report
(`doc/injection.md`, from `make injection` at commit d30e900).
