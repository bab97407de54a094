# Design notes

Each entry is a design failure met while building the monitor, with its cause and fix.
Figures come from the block benches named in each entry, at the typical corner unless
stated.

## Mirror start-up kick never turned off

The mirror's output read 1.56 uA instead of 1.0 uA with 10 uA in. The kick source kept
injecting current into the filter node, because the weak pull-up on the sense node
(hv PMOS 0.3/40 um, about 0.8 uA) was stronger than the one-unit sense device (0.5 uA),
so the sense node never fell. The pull-up was made 0.15/100 um (about 0.2 uA) and the
sense device two units, so the kick stops once the output branch carries a quarter of
its current.

## Mirror ripple at 1 MHz

With a 7.4 pF filter and 4 um unit fingers the loop crossed over near 1.2 MHz, so 76% of
the injected ripple reached the outputs. The filter was raised to 20 pF and the unit
fingers lengthened to 8 um, which lowers the input device's gm. The crossover moved to
0.4 MHz and the ripple at the outputs fell to 32% of the input's, with a DC shift below
0.01 nA on the 1 uA output.

## Mirror outputs followed the gate at 1 MHz

The output devices shared the loop's gate node, which the follower drives from the
filtered input node. At 1 MHz the loop is past its crossover, so the interference
charges the 20 pF on the input node and the gate follows it through the follower. With
5 uA at 1 MHz on the 10 uA input, the outputs carried 15.9% of their DC current as
ripple.

The outputs now take their gate through an 8 MOhm rhigh resistor, with 2 pF at the
output gates, a pole near 10 kHz. The input node and the loop are unchanged, so the
input stays at low impedance. A minimum NMOS switch bypasses the resistor after every
enable and precharges the output gates. Its gate is a 1.7 pF capacitor to avdd, held at
avdd while off and discharged by one mirror unit once the loop conducts, so the switch
opens 4.4 to 7.7 us after a power-up over the corners and 2.7 to 3.6 V. The filter
capacitor is small because it loads the loop while the bypass is closed. With 8 pF the
loop kept 67 degrees of phase margin in that state against 86 with 2 pF, and it rang at
start-up for about 1.5 us longer.

The outputs now see the mean of the gate voltage while the input device still carries
the ripple, so the curvature of its characteristic leaves a DC shift of -0.37%. It was
-0.01 nA before.

The same change removed three nodes that floated while disabled. The input node is
held at vss, and the follower's drain, the kick source and the sense pull-up go to avdd
directly, with the enable on their gates instead of series switches.

| Figure (bench) | Corner | First cut | Filtered gate |
|---|---|---|---|
| ripple_pct (mirror_emi) | typical | 15.95 | 0.126 |
| ripple_pct (mirror_emi) | slow_cold | 16.07 | 0.080 |
| ripple_pct (mirror_emi) | fast_hot | 14.82 | 0.215 |
| dc_shift_na (mirror_emi) | typical | 0.011 | 3.73 |
| dc_shift_na (mirror_emi) | slow_cold | 0.009 | 3.62 |
| dc_shift_na (mirror_emi) | fast_hot | 0.026 | 3.24 |
| pm_deg, 2.7 and 3.6 V (mirror_loop) | typical | 99.8, 99.6 | 99.2, 99.1 |
| pm_deg, 2.7 and 3.6 V (mirror_loop) | slow_cold | 99.5, 99.3 | 99.0, 98.8 |
| pm_deg, 2.7 and 3.6 V (mirror_loop) | fast_hot | 99.8, 99.7 | 99.2, 99.0 |
| t_bias_us (startup) | typical | 2.60 | 2.68 |
| t_bias_us (startup) | slow_cold | 2.74 | 2.69 |
| t_bias_us (startup) | fast_hot | 2.24 | 2.80 |
| t_wake_us (wake) | typical | 1.43 to 1.73 | 1.43 to 1.53 |

With the injection off, the mirror_emi bench gives a ripple of 1.7e-7% and a DC shift
of 0.05 nA at typical.

## avdd_alive hung at mid-level

The first avdd detector put two diode-connected NMOS in the source of its pull-down, to
trip near 1 V. Once the rail was up, the drain node could only fall through the diodes'
subthreshold current, so it stayed near 0.45 V for microseconds. The lv NOR behind it
drew 0.7 uA from dvdd, and por_n rose 6 us after the rail. The diodes were replaced by a
long, narrow pull-down (0.15/20 um) against a 2 um PMOS whose gate is the rail, and an
lv latch pulls the node to ground once avdd_alive is high. avdd_alive now rises at 0.83
to 0.98 V over the three corners and falls at 0.23 to 0.67 V.

## Delay: charge on the bias pin

The delay's bias pin rested at 0 V while idle and sat near 2.3 V while running. Its
charge at each start moved the delay by -6% with 50 fF on the pin and -26% with 200 fF.
A cascode NMOS with its gate on vref now holds the pin between 0.37 and 0.53 V, which
leaves -1.2% at 50 fF.

## Delay: switched cascode gate loaded vref

The first cascode switched its gate to vref. The switches overlapped at the run edges
and pulled vref down to 0.72 V. The gate is now tied to vref, and the switch sits on the
PMOS side.

## Delay bench: ideal sink on a pin that opens

The delay opens its bias pin while idle, so an ideal current sink in the block bench
pulled the pin far below ground. An NMOS mirror as the sink gave 0.553 uA through
channel-length modulation. The block bench now uses a sink that is bounded near 0 V.

## Comparator: bias pin pulled far below ground when disabled

With en low, the series switch on the bias pin left the mirror's output (an ideal sink
in the block bench) with no path, and the transient stopped. An NMOS now holds ib at vss
while the comparator is disabled.

## Comparator: bias_ok wrong at both ends

An always-on pull-up (a PMOS with its gate at vss, 0.47 uA) beat the comparison margin,
so bias_ok read low at 3.3 V. Its gate now goes to vref and it is 100 um long. A replica
at the pair's own current density then ran out of headroom together with the pair, so
bias_ok stayed high down to 1.85 to 2.04 V. A higher-density input device (0.3/4 um) now
makes it fall at 2.27 to 2.42 V, so a rail dip to 2.0 V during the search restarts it.

## Comparator: trim trips drifting for microseconds

The trim bias node carried about 800 um2 of gate on a 186 nA diode. Unit sinks of 4 um
length instead of 16 um and a 2 uA replica tail settle it in about 1 us.

## Comparator: lag on slow ramps and slow resolution

The first stage had a gain near 580 and a pole in the microsecond range, which lagged
the trip by about 2 mV on a 2 mV/us ramp. Weak diodes on both load sides set the gain
near 60.

## Comparator: systematic offset and one-sided resolution

The second stage's copy of the load lacked the load's diode, so its balance sat about
14 mV off, giving 0.3 mV of offset and a resolution that worked for one sign only. The
copy now has the diode.

## Comparator: floating node when imon_en switches

The node between the imon mirror and its switch floated while imon was off, and the
transient failed at slow_cold when imon_en rose. A PMOS holds it at avdd while off.

## ctrl: search went wrong at gate level

The clock-gate cell alone drove 37 flop clock pins with an edge over 1 ns long, and the
count flops raced through. A sg13g2_buf_4 follows the clock gate in the RTL.

## ctrl: search read the comparator after two resolve clocks

Each search bit was taken from the second synchroniser stage, so the comparator output
used was sampled 200 ns after eq fell, against the 300 ns that the comparator is given
at slow_cold. The bit is now taken from the first stage, sampled at the end of the third
resolve clock.

## ctrl: behavioural reset AND lost its hazard cover

Yosys dropped the hazard-cover term of a behavioural rst_n, even with keep. rst_n and
the asynchronous brown-out clear are built from placed kit cells in the RTL.

## Release too late on a 1 us rail ramp

At slow_cold the release came 8.32 us after the rail crossed 3.05 V on a 1 us ramp. The
search ended with a low trial decision half the time, which the brown-out capture took
as a brown-out, so ctrl qualified comp_ok again before starting the delay (0.5 us). The
capture is now masked while cal is high, the search hands over to the delay directly,
en_a follows the next state, and the delay capacitor went from 0.67 to 0.61 pF (2.90 to
3.48 us over the corners in the delay bench). The release bench now gives 7.81 us at
slow_cold for the 1 us ramp.

## Bench clock cost most of the simulation time

A pulse clock sets four breakpoints a period, and each one restarts the time step small.
About 90% of a whole-monitor transient went there, 13 s of CPU a simulated microsecond.
The bench clock is now a smooth wave, tanh of a sine, with 1 ns edges and no
breakpoints, and the transients use KLU.

## Time reversal in the Icarus cosimulation

ngspice backs up after a rejected time step, and d_cosim reports an error whenever it
backs up by more than one tick of the finest Verilog precision, 10 ps from the kit's
cell models. The kit models are compiled from a copy at 1 ns precision, like ctrl.

## Trapezoidal integration stopped at rail steps

Runs stopped with "timestep too small" shortly after fast rail steps in the function
bench, at different places in different runs. Gear integration failed as well, later
and at four times the cost. Damped trapezoidal integration (xmu of 0.4) runs every bench
through.

## Wake and emi benches could not rerun after reset

The first wake and emi decks measured vfall, set the hold level with alterparam and ran
again after reset. d_cosim cannot restart its Icarus simulation after reset. Both decks
now hold the rail with a bench sample-and-hold that keeps the rail at the falling trip,
in one transient.

## Function bench dip too short at slow_cold

A 0.5 us dip to 2.95 V did not trip the comparator at slow_cold, so the later vrise
measure found no crossing. The dip now goes to 2.90 V for 1 us.

## Cosimulation outputs reported in the past

With Icarus at a 1 ns precision, an output of ctrl can reach ngspice up to one tick after
the analog time it belongs to. d_cosim's default output delay is exactly one tick, so it
then tried to cut the accepted time step back into the past, and the transient stopped
with "timestep too small" in the wake, release, emi and trip benches. The d_cosim output
delay is now 3 ns, longer than a tick, and those runs go through. One trip sample at
fast_hot still stopped at power-up with KLU and ran through with the default sparse
solver, which the benches use now.

## Startup bench ignored the core supply

The first startup bench drove the mirror's enable from an ideal rail-level source, so
the corner's core supply reached nothing in it. The enable now comes from a core-supply
source through an ls_up, clamped by supply_ok, as in the monitor.

## Runs that still stop at switching events

Even with damped trapezoidal integration and the longer cosimulation output delay, some
whole-monitor runs stop with "timestep too small" at a switching event: 3 of the 33 trip
runs of the last full run, at power-up, in the search and after the trim override. The
runs that stop differ from one set of options to the next (KLU, trtol, reltol, gear), so
the cause is not found yet. The rows of those benches stand in the pending list until
every run goes through.

## ctrl acted on rejected analog steps

The Icarus cosimulation has no rollback. When ngspice rejected a time step after
Icarus had run to its end, the log said "XSPICE time is behind vtime", and ctrl had
already acted on analog values that were then thrown away. Uncapped whole-monitor runs
printed it 2 to 9 times each. ctrl is now simulated as XSPICE digital primitives, one
model for each kit cell type in the synthesised netlist (spice/logic_cells.spice), which
ngspice rolls back with the analog solution. The logic netlist is the synthesised one
with its cell names prefixed, so it is the same gates that the kit's cells would give.
Every whole-monitor bench prints the count of such lines in its own log, and a row of
the project's own requires zero.

## Runs that stop at switching events, three attempts

Some whole-monitor runs stop with "timestep too small" where the comparator switches.
On a step across the switching, Newton diverges at the internal bulk nodes of switch
and enable devices, the PSP models return non-finite values, and ngspice retries from
the same NaN iterate at ever smaller steps, because it restores nothing after a failed
step. No option of stock ngspice restores the last finite solution, so the attempts went
into the circuit and the benches, as a designer would make them anyway. Each was judged
on the whole set of runs, never only on the runs that had stopped before.

| attempt | commit | change | runs that stopped |
|---|---|---|---|
| before | 92432c4 | the first cut, Icarus cosimulation, no step cap | 3 of 33 trip and 1 of 3 emi runs in one clean-clone CI run |
| 1 | b2234e4 | ctrl as XSPICE digital primitives, hysteresis current steered to a dummy load, switch tails held low while disabled, NMOS-only calibration switches | the full run was stopped early: all 4 trip runs that had ended had stopped (typical samples 1, 4, 5 and 7, at 7.8 to 107 us) |
| 2 | 7946524 | bench supplies through 1 Ohm with 100 pF, a smooth sine clock straight into ctrl's bridge, comparator logic gates 1 um long | 9 of 11 trip runs at typical with ten samples |
| 3 | e97a3c9 | steps held to 5 ns in every whole-monitor bench | trip 5 of 33, release 2 of 13, assert 1 of 3, function 2 of 3, emi 0 of 4, wake 0 of 3, supply 0 of 3 |

Attempt 1 removed every "XSPICE time is behind vtime" line: no run of attempt 3
printed one. The stops of attempt 3 all lie on a falling crossing of the comparator
(trip at 66.8, 108.1, 108.9, 162.1 and 163.5 us, release at 12.1 and 65.4 us, assert
at 84.0 us, function at 62.3 and 72.5 us). Attempt 3's run is
`signoff run signoff/monitor.toml -j 3` of commit e97a3c9, made on 2026-12-25 with the
supply bench's time limit lowered to 2 minutes in that copy only.

The stops move with any change of trajectory: the same sample of the same bench
stopped in one design and ran through in the next, and the two trial copies of the
residual's attempts each stopped in 2 of 11 trip runs, at other samples. The rows of the
benches whose runs still stop stand on the pending list with reasons that start with
"tool:", and every stopped run is repeated by `signoff sim` with the step held to 2 ns
(`--at tmax=2n`) as its stand-in.

With the extracted core in every whole-monitor bench, the full run of 2026-12-26 at
b62cf43 (`signoff run signoff/monitor.toml -j 8`) stopped in 6 runs: trip slow_cold
sample 3 at 9.42 us, emi at slow_cold at 69.6 us, wake at slow_cold at 73.0 us, release
slow_cold samples 4 and 6 at 15.7 and 96.4 us, and supply at 2.7 V at 0.52 us (trouble
with the bench's reference diode node pd, while the rail ramps). The other 77 runs went
through. Every whole-monitor run that printed its desync count printed 0, and the
function run at slow_cold printed none (see the note on it below). The wake and supply stand-ins are `signoff sim` runs of the stopped run with
`--at tmax=2n` at commit e20fbbc. The emi stand-in run that way reached signoff's 30-minute
limit while other runs shared the machine, so emi, trip sample 3 and release samples 4 and
6 were repeated from the stopped run's own deck, with `.param tmax=2n` added where
`signoff sim --at` puts it, by ngspice in a copy of the run's folder, and the emi
figures were taken by the bench's own post-processing. Every stand-in went through and
printed 0 desyncs.

| stopped run | stopped at | stand-in at 2 ns |
|---|---|---|
| trip slow_cold sample 3 | 9.42 us | vfall 2.9952 V, vrise 3.0447 V, hysteresis 49.5 mV, code 16, residual -1.88 steps |
| emi slow_cold | 69.6 us | mirror DC shift 2.52 nA, ripple 1.39 nA, threshold shift 0.013 mV, no false reset |
| wake slow_cold | 73.0 us | wake 1.92 and 2.12 us, code kept, no reset |
| release slow_cold sample 4 | 15.7 us | 6.78, 4.27 and 7.60 us (10 us ramp, 5 mV/us ramp, 1 us ramp) |
| release slow_cold sample 6 | 96.4 us | 6.68, 4.29 and 7.60 us |
| supply, rail at 2.7 V | 0.52 us | 34.2 uA enabled, 38.2 nA disabled |

After the fix of ctrl's race (see the function run at slow_cold below), the clean-clone
CI run of 2026-12-26 at commit 506aaf0 went through in all 83 runs of the monitor's
benches, the 30 trip samples and the 10 release samples at slow_cold among them, and
every whole-monitor run printed 0 desyncs. The six runs above went through, near their
stand-ins: trip slow_cold sample 3 at 2.9952 V, emi at slow_cold 2.52 nA and 0.010 mV,
wake at slow_cold 1.93 and 2.13 us, release slow_cold samples 4 and 6 at 7.60 us, and
supply at 2.7 V 34.2 uA and 36.7 nA. Nothing in the tool was mended: ctrl's netlist and
the times of its events changed, so the runs took other steps, and the defect in ngspice
is still there. The "tool:" rows left the pending list because nothing failed
under them in that run. A later change that stops a run again brings its row back, with
a stand-in, as above.

That happened at once. With the release gate and attempt 2's ctrl (see the release after
a 1 us ramp, below), the CI run at e2e814d stopped in three of the 83 runs: trip
slow_cold sample 6 at 87.0 us, and supply with the rail at 3.3 and 3.6 V at 0.52 and
1.10 us, both with "trouble with node pd", the bench's reference diode, while the rail
ramps. The supply stops were not traced further: that they share the trip runs' NaN
mechanism is not shown, and the bench's pd node, whose stop the full run at b62cf43 also
saw at 2.7 V, is the first thing to look at. Nor were the release gate's done edge and
the ramp held at the rail in RUN looked at in a waveform: the gate's figures are the
printed delay and release times. The clean-clone CI run at 4b63ca2, the same design with those rows listed,
stopped in the same three runs at the same times and ended in SIGNOFF OPEN. The rows
threshold_fall, supply_enabled and supply_disabled stand on the pending list again with
reasons that start with "tool:". The stand-ins are the stopped trip run
repeated from its own deck with the step held to 2 ns in its `tran` line, by ngspice in a
copy of the run's folder, and `signoff sim signoff/monitor.toml supply --at tmax=2n` at
commit e2e814d. (A first repeat of the trip run with `.param tmax=2n` added after the
deck's own parameters stopped at the same 87.0052 us, so the parameter did not reach the
step cap there; the stand-in sets the cap in the `tran` line instead.)

| stopped run | stopped at | stand-in at 2 ns |
|---|---|---|
| trip slow_cold sample 6 | 87.0 us | vfall 2.9991 V, vrise 3.0601 V, hysteresis 61.0 mV, code 17, residual -0.44 steps, 0 desyncs |
| supply, rail at 3.3 V | 0.52 us | 24.3 uA enabled, 39.3 nA disabled |
| supply, rail at 3.6 V | 1.10 us | 24.8 uA enabled, 39.4 nA disabled |

The supply stand-ins read about 0.8 uA more enabled current than the 3.3 and 3.6 V runs of
the CI run at 506aaf0 (23.5 and 24.0 uA), which is the delay's comparator and ramp, now
biased while the monitor runs (see the release gate below). The stand-in at 2.7 V was
ended unfinished, as that run had gone through in the CI run.

In the CI run at 34aca76, with ready gated in ctrl and the supply bench mended (see the
supply bench's stops at node pd, below), 1 of the 83 deck runs stopped: trip slow_cold
sample 6, again at 87.0 us. The three supply runs went to their end. The stand-in is that
run's own deck from the CI run, with `2n` in its `tran` line, run by ngspice in a copy of
the run's folder: vfall 2.9991 V, vrise 3.0601 V, hysteresis 61.0 mV, code 17, residual
-0.44 steps, 0 desyncs, the same figures as the stand-in at e2e814d. threshold_fall
stands on the pending list with its "tool:" reason, and trim_residual with its three
recorded attempts.

## Hysteresis switch interrupted its current

MNHSW switched the hysteresis current onto d1 and cut it off otherwise, so kh fell to
vss while the switch was off and jumped by about 1 V at each switching. MNHSD now steers
the current into a dummy load (MNHDUM, a copy of the load device) while MNHSW is off, so
kh stays near d1's level. The pair's tails and the bias detector's tail (tail, rt, bt)
floated while disabled and are now pulled to vss by en_b.

## Calibration switch loaded vref with the rail down

The calibration switches were transmission gates whose PMOS wells sat on avdd. With the
rail at 0 V and vref at 1.2 V, the drain junction of the PMOS on vref conducted about
27 uA. The switches on gp are NMOS alone now. Their gates swing to the rail, so they
still conduct at 1.2 V from a rail of 2.7 V. The trip bench reads vref's load at 10 ns,
with the rail at 0 V.

## Fast rail drop left comp_ok high

A rail drop to 1.0 V within 20 ns starved the mirror and the comparator before the pair
could flip. out2 had no pull-down without bias and comp_ok, tied to the sagging rail,
still read high through ls_down. A rail-low flag needs no bias: MPGOOD, with its gate on
vref, holds node good high only while avdd is more than its threshold above vref, and a
long NMOS with its gate on the rail sinks it otherwise. The flag forces comp_ok low below
1.83 to 2.14 V of rail (tt, ss and ff at -40 and 125 C, DC sweeps of the flag alone),
well under the 2.7 V end of the range and above the 1.3 V drops. The assert and function
benches drop the rail to 1.0 and 1.3 V in 20 and 200 ns and hold it 10 us.

## Search left a one-sided residual

The search keeps a bit when comp_ok reads high, so it stops at the last code that
reads high and the trip lies between that code and the next. The trip bench reads the
residual from vfall and the divider ratio (tap over avdd on a quiet plateau), not from
vref at the crossing, and measures the step itself from two falls at codes 16 and 17
through trim_ovr. The project's own row trim_residual holds it within ±0.75 step.

Three causes were found in the trip runs at typical with ten mismatch samples
(`signoff sim signoff/monitor.toml trip --corner typical --samples 10`):

- The one-sided search leaves up to one step low.
- On the bench's falling ramp (2 mV/us at the rail) the first stage's output follows
  with a time constant of about 0.45 us, so the trip is read about 0.4 mV low at the
  input. A transient of the sample that chose code 15 showed the decision at code 16
  going the wrong way with about 0.2 mV of overdrive, a further 0.3 to 0.4 mV.
- The binary DAC's units were 2 um2 each. The midscale step (15 to 16) was 1.94 mV
  against a 0.98 mV step in one sample, so no search could land within half a step.

| attempt | change | residual over the samples that ran | stops |
|---|---|---|---|
| 1 | one fixed unit on o1 during calibration (half a step) | -1.99 to -0.02 step, mean -1.2 (10 samples) | 0 of 11 |
| 2 | three fixed units (one and a half steps) | -1.05 to +0.82 step, mean +0.09 (7 samples) | 2 of 11 |
| 3 | three fixed units, DAC units of 8 um2 (1 um by 8 um) | -0.41 to +1.05 step, mean +0.12 (8 samples), +0.67 without mismatch | 2 of 11 |

The runs were made on 2026-12-25 (attempt 1 on commit e44d606, attempts 2 and 3 on
trial copies that became commit 07ee32d). Attempt 3 is the design. It centres the
residual, but one sample in eight still lands a step high (+1.05), so trim_residual stays
on the pending list with that figure. Three fixed units overshoot the bias slightly
(+0.67 step without mismatch), and the sample that lands high took code 16 where code 15
reads about zero, so the decision at the midscale step is still the weak one. The
threshold itself is far inside its ±25 mV at every sample.

## Emi bench compared two rail levels

The emi bench read the mirror's quiet window at 3.3 V and its injected window at 3.12 V,
so its DC shift (10.04 nA with the injection off) was the rail step. Both windows are now
at vrail, and a zero-injection run is a row of the project's own. The figures read imon,
which copies the comparator's tail at four times the mirror's comparator output, and are
divided by four. The false-reset count fails its run when rst_n is low where the hold
begins.

## Schematics typed out by scripts

The comparator and delay schematics were printed by scripts from device tables, so the
schematic was not the source that a designer edits. The scripts are gone and the .sch
files are the sources. The schematics test now checks that every block netlists to a
subcircuit and that the levels above connect every port.

## Divider mismatch set the threshold's spread

The calibration trims the comparator's offset against vref, but it has no accurate rail
to compare with, so the divider's ratio error passes straight to the threshold. With
five units of 545 um2 the ratio's spread was 0.12% at 1 sigma (3.5 mV at the rail), more
than the trimmed comparator's. Each unit is now two strings of two pieces of the same
resistance, 4980 um2 a unit, and the 20 pieces are meant for a 4 by 5 common-centroid
array. A 600-sample Monte Carlo of the divider alone (rhigh mismatch, typical) gives
0.041% against 0.117% for the old units, so 3.7 mV at the rail at 3 sigma, below the
trim's residual budget of 3.75 mV. The units' capacitance to substrate (about 2 pF in
all) delays the tap by about 0.15 us on a ramp, which the assertion time can spare.

## Crossings of the ranges

Each signoff corner sets the MOS, resistor and capacitor models, the temperature and the
supplies together, whereas the specification's ranges allow other combinations. The
shortest bench of each block was therefore run once, outside CI, at four crossings:

- slow_cold with the rail at 2.7 V
- fast_hot with the rail at 2.7 V
- mos_ff with res_wcs and cap_wcs, at 125 C with a 1.32 V core supply and a 3.3 V rail
- mos_ss with res_bcs and cap_bcs, at -40 C with a 1.08 V core supply and a 3.3 V rail

The last two are the passive crossings, which put rhigh, rppd and cap_cmim at one
extreme and the MOS at the other. Signoff sets the first two with `--corner` and
`--at vrail=2.7`. The passive crossings cannot be set by signoff and are run in plain
ngspice on scratch copies of the decks, in which the kit's sections, .temp and .param
are changed. Set to slow_cold, the scratch decks of the block benches give exactly the
figures of signoff.

The passive crossings keep the temperature of their MOS corner because the delay, the
figure nearest its limit, comes closest to that limit there. With mos_ff the delay is
3.492 us at 125 C against 3.460 us at -40 C (maximum 3.8 us), and with mos_ss it is
2.888 us at -40 C against 2.917 us at 125 C (minimum 2.8 us). With mos_ss, 125 C is the
worse end for the comparator's resolution (166 ns), the mirror's start-up (2.96 us) and
the divider's threshold (2.9987 V), and all three are met there. An additional trip run
at that point gave a vfall of 2.9983 V, 44.0 mV of hysteresis and a residual of
-0.14 step.

The trip bench holds the rail between 2.90 and 3.10 V whatever vrail is, so the divider
and the level shifters are also run through the levels bench at every crossing. This
bench drives the divider enable through ls_up, with supply_ok connected as in the
monitor, and drives a logic input through ls_down. Its vth_ratio_v is the 1.2 V
reference divided by the divider's ratio. This is the threshold that the ratio alone
sets, and it is the figure to check because the trim corrects the comparator but not
the divider. Both shifters swung to within 0.003% of their supply at every crossing.
The whole monitor was also run through the trip bench at the two passive crossings,
without mismatch.

The 100 ns bound on the level shifters and the supply_ok bounds (avdd_alive rising
below 2.7 V, dvdd_alive rising below vdd) are the project's own and not the
specification's. The 100 ns bound is one clock period. The specification has no row for
supply_ok, and the bounds are the low end of the rail and the core supply of the
crossing. The comparator bench reads hysteresis at the comparator input, and its limit
is the hysteresis row of the specification scaled by the divider ratio of 0.4. Because
the supply_ok deck contains no resistor or capacitor, its passive crossings are in
effect the slow_cold and fast_hot corners at 3.3 V.

| Block | Bench | Crossing | Figure | Value | Limit | Met |
|---|---|---|---|---|---|---|
| mirror | mirror_loop | ss, -40 C, 2.7 V rail | pm_deg | 99.0 | at least 45 deg | yes |
| mirror | mirror_loop | ff, 125 C, 2.7 V rail | pm_deg | 99.2 | at least 45 deg | yes |
| mirror | mirror_loop | ff, res and cap wcs, 125 C | pm_deg | 100.2 | at least 45 deg | yes |
| mirror | mirror_loop | ss, res and cap bcs, -40 C | pm_deg | 97.9 | at least 45 deg | yes |
| mirror | startup | ss, -40 C, 2.7 V rail | t_bias_us | 2.81 | at most 5 us | yes |
| mirror | startup | ff, 125 C, 2.7 V rail | t_bias_us | 2.83 | at most 5 us | yes |
| mirror | startup | ff, res and cap wcs, 125 C | t_bias_us | 3.23 | at most 5 us | yes |
| mirror | startup | ss, res and cap bcs, -40 C | t_bias_us | 2.33 | at most 5 us | yes |
| mirror | mirror_emi | ss, -40 C, 2.7 V rail | ripple_pct | 0.080 | at most 1 % | yes |
| mirror | mirror_emi | ff, 125 C, 2.7 V rail | ripple_pct | 0.215 | at most 1 % | yes |
| mirror | mirror_emi | ff, res and cap wcs, 125 C | ripple_pct | 0.089 | at most 1 % | yes |
| mirror | mirror_emi | ss, res and cap bcs, -40 C | ripple_pct | 0.193 | at most 1 % | yes |
| mirror | mirror_emi | ss, -40 C, 2.7 V rail | dc_shift_na | 3.94 | at most 50 nA | yes |
| mirror | mirror_emi | ff, 125 C, 2.7 V rail | dc_shift_na | 3.22 | at most 50 nA | yes |
| mirror | mirror_emi | ff, res and cap wcs, 125 C | dc_shift_na | 2.13 | at most 50 nA | yes |
| mirror | mirror_emi | ss, res and cap bcs, -40 C | dc_shift_na | 5.60 | at most 50 nA | yes |
| comparator | comparator | ss, -40 C, 2.7 V rail | t_resolve_ns | 99 | at most 300 ns | yes |
| comparator | comparator | ff, 125 C, 2.7 V rail | t_resolve_ns | 149 | at most 300 ns | yes |
| comparator | comparator | ff, res and cap wcs, 125 C | t_resolve_ns | 152 | at most 300 ns | yes |
| comparator | comparator | ss, res and cap bcs, -40 C | t_resolve_ns | 103 | at most 300 ns | yes |
| comparator | comparator | ss, -40 C, 2.7 V rail | hyst_mv | 22.0 | 12 to 28 mV | yes |
| comparator | comparator | ff, 125 C, 2.7 V rail | hyst_mv | 19.3 | 12 to 28 mV | yes |
| comparator | comparator | ff, res and cap wcs, 125 C | hyst_mv | 22.7 | 12 to 28 mV | yes |
| comparator | comparator | ss, res and cap bcs, -40 C | hyst_mv | 18.7 | 12 to 28 mV | yes |
| delay | delay | ss, -40 C, 2.7 V rail | t_delay_us | 3.473 | 2.8 to 3.8 us | yes |
| delay | delay | ff, 125 C, 2.7 V rail | t_delay_us | 2.897 | 2.8 to 3.8 us | yes |
| delay | delay | ff, res and cap wcs, 125 C | t_delay_us | 3.492 | 2.8 to 3.8 us | yes |
| delay | delay | ss, res and cap bcs, -40 C | t_delay_us | 2.888 | 2.8 to 3.8 us | yes |
| supply_ok | supply_ok | ss, -40 C, 2.7 V rail | avdd_alive_rise_v | 0.90 | below 2.7 V | yes |
| supply_ok | supply_ok | ff, 125 C, 2.7 V rail | avdd_alive_rise_v | 0.98 | below 2.7 V | yes |
| supply_ok | supply_ok | ff, res and cap wcs, 125 C | avdd_alive_rise_v | 0.98 | below 2.7 V | yes |
| supply_ok | supply_ok | ss, res and cap bcs, -40 C | avdd_alive_rise_v | 0.92 | below 2.7 V | yes |
| supply_ok | supply_ok | ss, -40 C, 2.7 V rail | dvdd_alive_rise_v | 0.80 | below vdd | yes |
| supply_ok | supply_ok | ff, 125 C, 2.7 V rail | dvdd_alive_rise_v | 0.60 | below vdd | yes |
| supply_ok | supply_ok | ff, res and cap wcs, 125 C | dvdd_alive_rise_v | 0.64 | below vdd | yes |
| supply_ok | supply_ok | ss, res and cap bcs, -40 C | dvdd_alive_rise_v | 0.84 | below vdd | yes |
| supply_ok | supply_ok | ss, -40 C, 2.7 V rail | i_static_na | 31 | no row (open item supply_ok_static) | reported |
| supply_ok | supply_ok | ff, 125 C, 2.7 V rail | i_static_na | 28 | no row (open item supply_ok_static) | reported |
| supply_ok | supply_ok | ff, res and cap wcs, 125 C | i_static_na | 53 | no row (open item supply_ok_static) | reported |
| supply_ok | supply_ok | ss, res and cap bcs, -40 C | i_static_na | 84 | no row (open item supply_ok_static) | reported |
| divider | levels | ss, -40 C, 2.7 V rail | vth_ratio_v | 2.9997 | 2.975 to 3.025 V | yes |
| divider | levels | ff, 125 C, 2.7 V rail | vth_ratio_v | 2.9987 | 2.975 to 3.025 V | yes |
| divider | levels | ff, res and cap wcs, 125 C | vth_ratio_v | 2.9993 | 2.975 to 3.025 V | yes |
| divider | levels | ss, res and cap bcs, -40 C | vth_ratio_v | 2.9995 | 2.975 to 3.025 V | yes |
| ls_up | levels | ss, -40 C, 2.7 V rail | t_up_ns | 1.47 | at most 100 ns | yes |
| ls_up | levels | ff, 125 C, 2.7 V rail | t_up_ns | 1.51 | at most 100 ns | yes |
| ls_up | levels | ff, res and cap wcs, 125 C | t_up_ns | 1.25 | at most 100 ns | yes |
| ls_up | levels | ss, res and cap bcs, -40 C | t_up_ns | 1.31 | at most 100 ns | yes |
| ls_down | levels | ss, -40 C, 2.7 V rail | t_down_ns | 0.93 | at most 100 ns | yes |
| ls_down | levels | ff, 125 C, 2.7 V rail | t_down_ns | 0.37 | at most 100 ns | yes |
| ls_down | levels | ff, res and cap wcs, 125 C | t_down_ns | 0.44 | at most 100 ns | yes |
| ls_down | levels | ss, res and cap bcs, -40 C | t_down_ns | 0.83 | at most 100 ns | yes |
| monitor | trip | ff, res and cap wcs, 125 C | vfall_v | 2.9992 | 2.975 to 3.025 V | yes |
| monitor | trip | ss, res and cap bcs, -40 C | vfall_v | 2.9993 | 2.975 to 3.025 V | yes |
| monitor | trip | ff, res and cap wcs, 125 C | hyst_mv | 53.5 | 30 to 70 mV | yes |
| monitor | trip | ss, res and cap bcs, -40 C | hyst_mv | 43.2 | 30 to 70 mV | yes |
| monitor | trip | ff, res and cap wcs, 125 C | residual_lsb | -0.033 | -0.75 to 0.75 | yes |
| monitor | trip | ss, res and cap bcs, -40 C | residual_lsb | -0.091 | -0.75 to 0.75 | yes |
| monitor | trip | ff, res and cap wcs, 125 C | vref_load_ua | 0.077 | at most 0.1 uA | yes |
| monitor | trip | ss, res and cap bcs, -40 C | vref_load_ua | 0.072 | at most 0.1 uA | yes |
| monitor | trip | ff, res and cap wcs, 125 C | desyncs | 0 | 0 | yes |
| monitor | trip | ss, res and cap bcs, -40 C | desyncs | 0 | 0 | yes |

All blocks work, and all figures with a limit meet it at the four crossings. No run
stopped. The smallest margin is on the delay, at mos_ss with res_bcs and cap_bcs
(2.888 us, 88 ns above the minimum) and at fast_hot on a 2.7 V rail (2.897 us). The
figures were produced on the schematics on 2026-12-25 by
`make all && make -f benches/crossings.mk crossings`, which collects every printed
figure in build/crossings/figures.txt.

The crossings ran on the schematics before the divider's units were split into four
pieces each and before the dvdd detector of supply_ok became a latch. The supply_ok rows
and the divider's mismatch are therefore not covered by them.

The code that the search finds at slow_cold was also applied at fast_hot through
trim_ovr. At slow_cold, the search in
`signoff sim signoff/monitor.toml trip --corner slow_cold --samples 0`
found code 16 with a vfall of 2.9996 V. At fast_hot,
`signoff sim signoff/monitor.toml trip --corner fast_hot --samples 0 --at code_ovr=16`
gave a vfall_untrimmed_v of 2.9985 V, which is the fall at the override code between
90 and 130 us. This is 1.5 mV below the 3.00 V threshold and inside its ±25 mV. The
fast_hot search also chose code 16, so the trimmed vfall at fast_hot is the same
2.9985 V, with 45.1 mV of hysteresis and a residual of -0.11 step. Note that without
mismatch the search lands on the middle code at both corners. The run therefore shows
only the 1.1 mV by which the corners move the threshold. Both runs are made by
`make -f benches/crossings.mk cold_code_hot` and were made on 2026-12-25.

With mismatch the codes differ. In sample 2 the search at slow_cold found code 19
(vfall 2.9990 V), and the same sample at fast_hot with code 19 forced through trim_ovr
fell at 2.9972 V, 2.8 mV below 3.00 V, where its own search had also chosen 19. The runs
are `signoff sim signoff/monitor.toml trip --corner slow_cold --samples 2` and
`signoff sim signoff/monitor.toml trip --corner fast_hot --samples 2 --at code_ovr=19`,
made on 2026-12-25 on commit 07ee32d with the 8 um2 trim units. Sample 1 at slow_cold
stopped with "timestep too small" at 64.6 us, so it gave no code.

## Drawn core lagged the trip

With the extracted core in the trip bench (comparator with one fixed calibration unit
and trim units of 2 um2), the search still found code 16 at every corner without
mismatch, but the falling trip read 2 mV lower on the rail than on the schematic, and
trim_residual came to -0.84, -0.77 and -1.01 steps at typical, slow_cold and fast_hot
against 0.75 (schematic: -0.12 at fast_hot, and -0.07 at typical from the same deck with
steps held to 4 ns, since the 5 ns run stopped with 'timestep too small'). The search
decides on a settled comparator, while the bench's 2 mV/us ramp reads the comparator's
lag as offset. Runs of the same deck with the extracted capacitance of single nets left
out showed the cause: out2 (85 fF of wiring, its devices spread over five matched rows
and its inverter in the logic rows) cost about 0.5 steps at typical, o1 and d1 (68 and
59 fF) 0.2, the input side nothing. The second stage (MPLD2, MNCS2, MNCS2D, MNU2ND,
MNOFF3) and its inverter now sit together in one row, out2 is kept a track away from
other wires, and out2, o1 and d1 take the tracks nearest the devices. They carried 27,
59 and 49 fF, and trim_residual was -0.56, -0.52 and -0.65 steps at the three corners.
Out2 stays the most sensitive node: at an intermediate layout with 35 fF on out2,
leaving out its capacitance moved the residual at fast_hot by 0.33 steps, and o1's and
d1's by 0.20.

With the trim units of 8 um2 and three fixed units, drawn in two common-centroid rows
(out2, o1 and d1 at 27, 61 and 49 fF), the schematic finds code 17 at typical (residual
+0.67 step) and the extracted core code 16 (-0.87; -1.01 at slow_cold, -0.85 at
fast_hot). At the last decision o1 - d1 is 0 to 2 mV: on the schematic comp_ok rises
about 300 ns after eq falls, just inside the three resolve clocks, on the extracted core
it is still low 400 ns after. Three more rows missed at typical on the extracted core:
function case c (the 0.3 us dip to 2.8 V at 50.5 us did not restart the delay),
release_delay (8.20 us against 8) and emi_zero_injection (12.96 nA against 1). The
whole-monitor configuration now gives the core its layout, so every whole-monitor bench
simulates the extraction. The next four notes mend the three misses other than the residual.

## Divider tap lagged short dips

Once the divider's units grew to 4980 um2 each, the string carried about 2.7 pF to the
substrate (the area and edge capacitance of rhigh in the kit's model), and the tap followed
the rail with a time constant near 0.4 us. In the function bench the 0.3 us dip to 2.8 V
took the tap to 1.222 V instead of 1.12 V, so the comparator never saw it, on the schematic
as on the extracted core. A 1 pF MIM capacitor from the tap to the rail (divider C1) now
carries the fast part of a step. It was sized from runs of the divider alone at the three
resistor corners. 150 ns into a 50 ns dip to 2.8 V the tap is 5 mV low to 12 mV high of
0.4 times the rail, against 165 mV high without it. A 20 ns drop to 1.0 V undershoots by
60 to 200 mV, which only speeds the trip. The cost is at wake. The tap floats to the rail
while asleep and is still 3 to 34 mV high 3 us after en rises, against 1 to 3 mV before.
It errs high, toward no reset.

## Rail-low flag relied on coupling

The 20 ns drop to 1.0 V (function case i) did not assert reset within 1 us on the extracted
core. On the schematic, good fell with the rail through the gate capacitance of MNGOOD,
whose gate was on the rail, and reached -0.29 V. The extraction adds 13 fF from good to vss
and 7 fF to bd, which held good at 0.9 V, and MNGOOD (0.3/100 um with 1 V on its gate)
took about 1 us to pull it down. The first attempt added 83 fF from good to the rail.
good then stopped at 1.28 V, held by MPGOOD's drain junction above the 1.0 V rail, and the
inverter on the rail still read it as high. MNGOOD now has its gate on vref and is
0.5/20 um, so it sinks 0.28 to 0.46 uA at any rail level. In runs of the flag alone with
30 fF on good (tt, ss and ff at -40 and 125 C), it trips at 1.95 to 2.13 V of rail and takes
low up within 0.22 us of the start of a 20 ns drop to 1.0 V.

## Start-up kick waited for its sense node

On the extracted core the release after the 1 us ramp came 8.20, 8.40 and 8.60 us after
the crossing at typical, slow_cold and fast_hot, against 7.70 us on the schematic at
typical, because the bias came up 0.45 to 1.1 us later. The kick source turns on once sense
rises, and sense was charged by seventeen 0.3/10 um PMOS in series. With its channel
capacitance spread along it, the stack took sense up 1.6 us after the ramp began on the
schematic and 2.1 us after it on the extracted core at fast_hot, and the kick then ran for
only 0.15 us. The stack is nine units now (about 0.35 uA, so the kick stops once the
output branch carries about a third of its current). On the extracted core the release
after the 1 us ramp comes at 7.50, 7.80 and 7.40 us, and the bias start-up bench gives
2.61 to 2.70 us over the corners.

## Timer wiring coupled into the gate filter

The emi bench's zero-injection run read 12.96 nA on the extracted core, against 0.06 nA on
the schematic. The output gate filter node gf (7.4 MOhm and 2 pF, 15 us) had 5 fF of wiring
to the bypass timer node t and 10 fF to sense. t falls by about 1.5 V after the bypass
opens, which moved gf by a few millivolts, and the shift was still decaying in the quiet
window. t and sense now keep a free track from other wires, like gf (under 1.4 fF to t,
5.7 fF to sense, which stays low once the loop is up), and the run read 2.85 nA. The rest
followed the rail. A 0.3 V rail step moves ib_cmp, which has 2.8 fF to gf, mostly within
the output devices' row, and the shift that it leaves decays with the filter. The quiet
window followed power-up and the injected one a rail excursion, so both windows now open
10 us after the same excursion, a vfall ramp and the return to vrail. At typical on the
extracted core the zero-injection run reads 0.13 nA and the injected run 3.2 nA.

## dvdd_alive drew current from the rail

dvdd_alive came from a ratioed stage on the rail, a long PMOS against an NMOS whose gate
is the core supply, which drew 53 to 84 nA from the rail over the corners whenever the core
supply was up, a third of the disabled budget. It is now a latch on the rail with no static
path. The core supply sets it through M5. Once dvdd falls a threshold below dref, M19 pulls
d_ok down, and M4 takes d_n up as soon as M5 lets go. dref is three sevenths of the rail,
carried by the leakage of seven diode-connected PMOS and held by C1 and C2 on rail steps, so
it also holds the latch cleared while the rail comes up with the core supply off. The
block's rail current is 0.05 nA at typical and 3.9 nA at fast_hot with the rail at 3.6 V.

## dvdd_alive falls late with the rail at 2.7 V

Because dref is a fixed fraction of the rail, the latch clears later at a low rail.
dvdd_alive falls at 0.50 to 0.66 V of core supply with the rail at 3.3 and 3.6 V, but at
0.34 to 0.46 V with the rail at 2.7 V, against about 0.8 V in the architecture. A larger
fraction is not open, because M19 already conducts about 20 nA from the rail at fast_hot
with the rail at 3.6 V and the core supply at 1.08 V. A dref that follows the rail less
is needed, and the row stands in the pending list.

## A dvdd_alive level that does not follow the rail

Three ways to a fall near 0.8 V were tried before a change to supply_ok. None of them
reached 0.65 to 0.95 V at every corner within a few nA, so the block is unchanged and
dvdd_alive_low_rail stays in the pending list.

A larger or clamped fraction of the rail cannot meet the window. A dref of f times the
rail moves the fall by 0.9 f between 2.7 and 3.6 V, which is 0.39 V at three sevenths and
already more than the 0.3 V window before the spread of M19 over the corners. A leakage
clamp under the ladder does not help, because every diode-connected device in it carries
leakage alone and its drop is logarithmic in that current, like the devices above it.

A ratioed detector on the core supply was tried next, an lv PMOS with its gate at vss
against an hv NMOS whose gate is dvdd, read where its output crosses half of dvdd in a DC
sweep. The rail carries no current in it, but the core supply carries the pull-up's
current whenever dvdd is up, and the hv NMOS must run at a high current density to hold
its corners together.

| Pull-up (lv PMOS) | Pull-down (hv NMOS) | typical | slow_cold | fast_hot | dvdd current at 1.2 V |
|---|---|---|---|---|---|
| 4 of 0.15/20 in series | 0.15/20 | 0.88 V | 1.12 V | 0.58 V | 72 nA |
| 16 of 0.15/20 in series | 4 of 0.15/20 in series | 0.87 V | 1.11 V | 0.57 V | 19 nA |
| 2 of 0.15/20 in series | 1/20 | 0.63 V | 0.78 V | 0.41 V | 144 nA |
| 20 of 0.15/20 in series | 8 of 1/20 in series | 0.60 V | 0.75 V | 0.38 V | 16 nA |

The narrow hv NMOS holds the slow_cold level far above the others, and the wide one is too
weak for its current. In a DC sweep of single devices at |Vds| = 1.2 V, the gate voltage of
an hv NMOS of 1/1 is 0.43 to 0.68 V between fast_hot and slow_cold at 0.1 uA and 0.60 to
0.77 V at 1 uA, and only near 3 uA does it reach 0.72 to 0.85 V. A
Vth-based detector inside the window therefore draws some hundreds of nA from the core
supply, against a disabled budget of 200 nA for the whole monitor. A level set by leakage
alone draws nothing but falls at 0.3 to 0.7 V, as the present latch does.

A third way, a current-mode comparison with an hv PMOS as the threshold device and a
saturating sink, would keep the static current at the sink's value, but no sink of a few
nA that stays flat from 0.8 to 1.32 V of core supply was found among the kit's devices
(an lv NMOS of 0.15/20 with its gate at dvdd already carries 0.45 uA at 0.8 V).

The block figures on the present schematic, at the corners and at the passive crossings,
are the baseline for the next attempt.

| Run | Rail | dvdd_alive_fall_v | dvdd_alive_rise_v | i_rail_na | i_static_na |
|---|---|---|---|---|---|
| typical | 2.7 V | 0.428 | 0.648 | 0.006 | 0.61 |
| typical | 3.3 V | 0.618 | 0.672 | 0.045 | 0.65 |
| typical | 3.6 V | 0.655 | 0.685 | 0.130 | 0.74 |
| slow_cold | 2.7 V | 0.339 | 0.743 | 0.00003 | 0.050 |
| slow_cold | 3.3 V | 0.555 | 0.756 | 0.0003 | 0.050 |
| slow_cold | 3.6 V | 0.659 | 0.763 | 0.0013 | 0.051 |
| fast_hot | 2.7 V | 0.460 | 0.514 | 0.69 | 13.5 |
| fast_hot | 3.3 V | 0.501 | 0.544 | 2.29 | 15.1 |
| fast_hot | 3.6 V | 0.518 | 0.559 | 3.92 | 16.7 |
| ff, res and cap wcs, 125 C | 2.7 V | 0.460 | 0.514 | 0.69 | 13.5 |
| ff, res and cap wcs, 125 C | 3.6 V | 0.518 | 0.559 | 3.92 | 16.7 |
| ss, res and cap bcs, -40 C | 2.7 V | 0.335 | 0.743 | 0.00002 | 0.050 |
| ss, res and cap bcs, -40 C | 3.6 V | 0.654 | 0.763 | 0.0016 | 0.051 |

C1 and C2 are the only passives in the block, and the cap corners move no figure by more
than 5 mV. alive_dead_max_v stays under 3 mV and por_dead_max_v under 0.24 V in every run.

## Supply bench stopped at clock edges and timed out

The supply bench runs ctrl on the kit's cells, so each clock edge switches a few hundred
transistors, and PSP gives Newton no voltage limiting. Logging the terminal voltages of
every transistor that left ±8 V in the failing steps showed three ways in which the bench
turned these overshoots into stops. The core supply sat behind 1 Ohm and 100 pF, so in the
failing iterations the overshoot currents of the cells pulled the supply node itself to
hundreds of volts and the solution went to NaN. The supplies are ideal at the pins of this
bench now, which changes no static current. PULSE sources, and PWL sources with a repeat,
now and then missed the corner at the end of a 0.1 ns edge, because their period arithmetic
can round the time to just below a whole period, and a step of 2 to 5 ns then covered the
whole edge. The clock is an explicit PWL, built in the control section. While the core
supply ramps, the cells settle into reset at about 0.45 V all at once, and steps of 5 to
50 ns across it stopped the run. A 60 MHz sine on a bench capacitor now holds the step near
2 ns until the supplies are up.

The bench had also held the step to 0.1 ns across every edge of a 10 MHz clock for 27 us
and ran into the 30-minute limit. The clock now runs at 10 MHz over the two windows only
and at 1 MHz elsewhere, and a run takes about 3000 time points and under 4 minutes. With
the rail at 2.7 V the monitor stays in WAIT below its threshold, with its clock gate open,
and the flops clocking at 10 MHz draw 10 uA from the core supply, 34.3 uA in all against
24 uA once released.

## Comparator bench codes around the old balance

The comparator bench reads its resolution time after two equalize pulses, at codes that
sit one step either side of the balance with the inputs shorted by cal. The three fixed
units that calibration adds on o1 moved that balance from code 16 to between 17 and 18,
so the bench's code 17 kept comp_ok high for the whole window and it printed its window
length, 1500 ns, at every corner. This went unseen until the full run at b62cf43, and the
commit before the extracted core gave the same 1500 ns. The bench now uses codes 17 and 18,
no more than one step from the balance on either side, and reads 195, 156 and 240 ns at
typical, slow_cold and fast_hot (comparator bench at commit e20fbbc).

## Disabled current read while the divider floated up

The supply bench read the disabled current 2.3 us after en fell. With the divider's switch
open, its string floats up to the rail through about 0.7 MOhm into its own 2.7 pF to the
substrate and the tap's 1 pF, so the rail still carried 0.43 uA then (0.56 uA with the
speed-up capacitor, divider alone at typical), and the bench printed 625 to 811 nA on the
extracted core. The divider's current falls to 1 nA within 10 us. The disabled window now
opens 22 us after en falls, and the bench reads 38.4 and 38.5 nA with the rail at 3.3 and
3.6 V (supply bench at commit e20fbbc), close to the 35 nA of an operating point with
en low.

## Search residual on the extracted core

Over the 29 mismatch samples that finished on the extracted core in the full run at
b62cf43, the residual runs from -2.10 to +4.14 steps. The nominal runs give -0.63, -0.63
and -0.73 at typical, slow_cold and fast_hot. At fast_hot sample 5 the search kept code 24
and the falling trip came at 3.0103 V, one bit decided wrongly, which is the comparator
still unresolved at the read (see the note on the drawn core). The threshold stays within
2.9936 to 3.0103 V. The trim_residual row now covers the samples, which is what it was
meant to judge, and stands on the pending list with this figure after its three recorded
attempts.

## Function run at slow_cold lost en_a after a brown-out

In the full run at b62cf43 the function run at slow_cold released reset after power-up
(check a), but after the 1 us brown-out to 2.5 V at 36 us ctrl held en_a low, with en high
and por_n high, for the rest of the run. The divider and the comparator stayed powered
down, comp_ok stayed low and reset was never released again, so checks b to i failed.
A repeat of the run to 36.6 us with ctrl's digital nodes printed shows the cause.
comp_ok fell 1.4 ns before a rising edge of the gated clock, and the brown-out capture
cleared intact asynchronously in between. The next-state logic, which reads intact, had
not settled at the edge, so the state register, which Yosys had recoded one-hot, lost its
RUN bit without setting another and held a code that no state decodes. From that code the
next-state logic never leaves, en_a (the next state is not SLEEP) reads low, and with the
comparator off comp_ok never returns. It is a race in ctrl between the asynchronous capture
and the synchronous sequence. The typical and fast_hot runs passed every check.

The fix, in ctrl's source: intact keeps its asynchronous clear, so that a pulse shorter than
a clock is still caught, but the sequence reads it only through a two-flop synchroniser of
its own, reset by por_n alone. rel and start are now registers of the sequence, cleared
when the synchronised intact is low or the sequence passes through WAIT, and the outputs
rel and start are these registers gated by intact in kit cells, so they still fall at once
on a drop. The gate cannot raise them, because intact is set again only from WAIT or
SEARCH, one edge after the registers were cleared on the way in. Synthesis keeps the state
register binary (`-nofsm`), so that a code that no state decodes goes to SLEEP.

The first form read the synchroniser's second stage in WAIT as well. `signoff sim` of the
function bench at typical and slow_cold passed every check, with 0 desyncs, but the
qualification in WAIT took one clock more: reset rose 4.40 us after comp_ok in check e at
slow_cold, against 4.31 us with the form kept. The release after a 1 us ramp at slow_cold
reached 7.90 us of its 8 us in the full run at b62cf43, so WAIT now reads the first stage,
a flop like the first stage of comp_ok's synchroniser, which the search already reads, and
the qualification takes as many clocks as before. With it the function bench passed every
check with 0 desyncs at slow_cold and fast_hot (`signoff sim` at commit 506aaf0).
In the clean-clone CI run at that commit, the function bench passed every check at the
three corners, with 0 desyncs, and reset rose 4.31 us after comp_ok in check e at
slow_cold; the release rows, whose path runs through WAIT, gave 3.61 to 7.80 us without
mismatch and 4.40 to 7.90 us over the ten samples at slow_cold, as in the full run at
b62cf43.

## Release after a 1 us ramp at slow_cold, and the delay's latch

In release slow_cold sample 8, reset came 4.40 us after the 1 us ramp that follows 5 us
with the rail at 0 V, against 7.60 to 7.90 us in the other samples, in the full run at
b62cf43 and again in the CI run at 506aaf0. A repeat of that run from its own deck, with
ctrl's and the delay's nodes printed, shows that the search did run (cal high from 98.1
to 100.6 us) and that the delay did not: in a single step of 0.88 ns at 101.03 us, start
rose, go rose, the release latch set and done reached ctrl through ls_down, with the ramp
at 0 V and trip at -0.26 V, so the latch's set path was off. ngspice accepted one step
across the whole chain from the start bridge to the done level shifter, and Newton
settled the latch, which has two stable states, in the set one. Whether the charge
shared with latch_mid (below) had a part in it cannot be told from a single step. The
row was met only because the delay was skipped.

The latch's pull-down was qb, then the go device, then latch_mid, then trip and q in
parallel. While go was low, latch_mid floated (it was not printed in this form; in the
reordered latch of attempt 1 it sat at 1.05 V before start), and a rising go joined qb
to it, so qb shared its charge at every start, with only the weak keeper (0.3/4 um) to
restore it. That is a fault of the circuit, whatever the step.

| attempt | change | release after the 1 us ramp, slow_cold, 10 samples (`signoff sim`) |
|---|---|---|
| before | CI run at 506aaf0 | 4.40 to 7.90 us; sample 8 skipped the delay in one step |
| 1 | go at the foot of the latch's stack, trip and q next to qb, so a rising go finds qb cut off | 4.30 to 8.10 us: samples 8 and 9 at 8.10 and 8.00 us with the delay run in full, sample 3 at 4.30 us skipped it in one 0.88 ns step at 100.93 us (latch_mid at 1.048 V before it) |
| 2 | ctrl: the delay starts one clock after DELAY is entered, without waiting for comp_ok after a last search bit of 0, and the release reads done from the first synchroniser stage | nominal 7.50 us (7.80 before); samples 1, 2, 4, 5 and 7 at 7.40 to 7.70 us; sample 3 at 4.00 us and sample 6 at 4.19 us, the search without the delay (not traced), and sample 6 then stopped with "timestep too small" at 104.2 us; samples 8 to 10 were ended unfinished to make room for attempt 3 |
| 3 | the release latch replaced by a gate: qb = NAND(go, trip), a full pull-up on trip in place of the keeper, and q with its hold device removed; the ramp and the comparator now run while go is high (run = go) instead of parking once done is set | 7.40 to 7.80 us over the 10 samples, nominal 7.60 us, every sample with the delay run in full |

In attempt 1, sample 8 shows where the time goes: cal fell at 100.63 us, comp_ok came
back 0.10 us later, 5 ns after a clock edge, and start rose three clocks after that, at
101.03 us; done rose 3.70 us later and reset three clocks after done. The search and the
delay themselves are unchanged. Attempt 2 takes up to three clocks out of the first wait
and one out of the last. `signoff sim` of the delay bench with the reordered latch gave
3.19, 3.48 and 2.91 us at typical, slow_cold and fast_hot, against 3.19, 3.48 and
2.90 us before.

A run in which ngspice carries a switching chain across one step can land a latch in
either state, and nothing in stock ngspice lets the project forbid that step. The
release latch held done after the bias was parked, so once the step had set it nothing
set it back. Attempt 3 removes that memory: done is a gate of go and trip, which has one
solution for each input, and the comparator stays biased while go is high so that trip
keeps its level. It costs the delay's 0.88 uA at typical for as long as the monitor
is enabled, and the delay comes about 0.09 us later, because done now follows trip's own edge:
`signoff sim` of the delay bench gives 3.28, 3.56 and 3.02 us at typical, slow_cold and
fast_hot. Attempt 2's clocks more than pay for it. The function bench with attempt 2's
ctrl passed every check at slow_cold and fast_hot (`signoff sim`, 0 desyncs).

## make typical on a fresh clone

`make typical` on a fresh clone of commit 84367f2, with an empty HOME, built the netlists,
ctrl, the virtual environment and the core's layout, ran the trip, release, wake, assert,
emi and function benches once each at typical without mismatch, side by side, and exited
0 after 445 s of wall time. Every row with a limit that it printed was met (vfall 2.9977 V, hysteresis
50.3 mV, release 3.98 to 7.30 us, wake 2.02 and 2.12 us, assertion 0.357 us, mirror DC
shift 3.44 nA with the injection and 0.069 nA without, function met, 0 desyncs). The same
on a fresh clone of commit ef9e983, after ctrl's ready gate and the model, logic bench and
flow had landed, exited 0 after 483 s, with every row with a limit met and the same
figures but for the threshold shift with the injection, 0.011 mV.

## Model of the falling threshold missed the search

The model predicts vfall from block runs of the front end at each corner (the divider's
ratio, the comparator's falls at codes 16 and 17, the search's decisions in calibration)
and runs ctrl's search on those decisions. Its first form took each decision from a DC
operating point and the trips from DC sweeps alone. At typical it put the balance in
calibration between codes 17 and 18, so its search kept code 17, and it predicted
3.0037 V (its deck run by ngspice at typical) against 2.9977 V from the trip bench
(`signoff sim signoff/monitor.toml trip --corner typical --samples 0`), where the search
kept code 16. Its first fine DC sweeps also found no fall: started inside the hysteresis
band, the operating point settled on the low branch, so the falls are now swept with the
hysteresis disarmed, which changes nothing while comp_ok is high.

Two things were missing. On the trip bench's 2 mV/us ramp the comparator trips 1.21 mV
late at the input (a slow transient ramp through the static trip), which the DC sweep
cannot see. The decisions also depend on the decision before them: taken in a transient
with the search's own timing (one clock of eq, read after three more), each code after
code 0 and after code 31, comp_ok at typical reads high up to code 20 after a high
decision and only up to code 15 after a low one. eq equalises the first stage only, and
within three clocks a small difference does not pull the second stage back from where
the last decision left it. The model now takes both from a transient of the core, and
its search carries the last level through a dead band. With that it keeps code 16 at
every corner, as the trip bench does, and agrees within 0.14, 0.10 and 0.11 mV at
typical, slow_cold and fast_hot (`signoff sim signoff/monitor.toml model` at each corner).

## Search decisions keep the last level

The dead band that the model fits is 2.97, 2.52 and 4.46 mV at the input at typical,
slow_cold and fast_hot (model bench, the same in `signoff sim` at each corner and in the
CI run at 34aca76), 2 to 4 trim steps either side of the balance in calibration. It explains
the search residual: the first trial (code 16) comes after comp_ok was high and keeps
its bit, and each later trial within the band keeps the level of the trial before it,
so the search ends short of the balance by up to the band, on the side of its first
decisions. The three fixed units that calibration adds on o1 move the balance about
two steps above the balance in operation, which centres the nominal residual but cannot
remove a band that wide.

The waveforms show where the memory sits. The typical model deck of the CI run at 34aca76,
repeated by ngspice with the calibration transient written out, gives at code 16 a
first-stage difference (o1 less d1) of -24 mV after a high decision and -19 mV after a low
one, 300 ns after eq falls, so the first stage resolves the same sign either way. out2,
which eq does not touch, starts from the rail of the last decision, and after a low one it
climbs only from 0.33 to 1.14 V in those 300 ns, short of the inverter's threshold. At
code 15 the larger difference takes it to 1.49 V and comp_ok reads high. The band is
therefore the second stage's slew from its last rail. An eq that also parks out2 near its
threshold, or more resolve clocks, should narrow it. Neither was tried, and trim_residual
stays listed with its three recorded attempts.

## ready stayed high after an override was dropped

ctrl's logic bench dropped trim_ovr before any search had completed. trim_out went to the
uncalibrated code at once, because it is a mux on the raw trim_ovr, but ready stayed high
for two clocks until the synchronised override reached the sequence. ready is now the
registered flag ANDed with calibrated or the raw trim_ovr, so it falls with trim_out, and
the bench checks that ready is never high with an uncalibrated code.

## Enable before and during the search

The whole-monitor benches raise en once, before the rail comes up, so none applied en low
at power-up or dropped it during the search. ctrl's logic bench (`tb/ctrl_tb.sv`) now
does both around its model of the analog part: en held low from power-up and raised late,
and en cutting the search at three points. In each case no code from a cut search is
kept, ready stays low, and the next enable runs a full search. The analog side of en
(power-down and wake of the biased blocks) is the wake bench's.

## ctrl through the stock flow

Timing-driven global placement removed the clock buffer that ctrl instantiates after its
clock gate, which the gate cell needs to drive the flops with a short edge, so the flow
runs with GPL_TIMING_DRIVEN = 0 and every instantiated kit cell is in the routed netlist.
The flow's synthesis recoded the state register one-hot, so it runs with -nofsm as
rtl/ctrl.mk does. The inputs are asynchronous to clk and synchronised inside, so the SDC
bounds their setup but checks no hold on them, and the hold slack covers register to
register paths and outputs only. OpenROAD 26Q2 crashed on its max fanout count until the
fanout limit was read, which `flow/sta.tcl` does first.

## Benches with their stimulus off

The mirror's block bench with its injection off (`signoff sim signoff/monitor.toml
mirror_emi --at i_emi=0`) reads a ripple of 1.7e-7% and a DC shift of 0.052 nA at typical,
against 0.126% and 3.73 nA with 5 uA at 1 MHz, so both figures measure the injection. The
extracted core's bench with its injection off (`signoff sim signoff/core.toml core_emi
--at i_emi=0 --at vrail=3.3`) reads a DC shift of 0.31 nA, as large as the 0.13 to
0.30 nA that the core run reads with the injection on. That figure is the drift of the
mirror's filtered output between the quiet window (10 to 20 us) and the injected one (32
to 42 us), not the injection's shift, which is therefore below about 0.3 nA. The row's
50 nA stands either way, but the figure is read as that bound. The model's mirror shift
(0.16 to 0.32 nA over the corners) comes from the same deck and carries the same drift.

## Supply bench stops at node pd traced

The supply runs with the rail at 3.3 and 3.6 V stopped through the same NaN retry as the
trip runs, and the bench's reference diode had no part in it. A Verilog-A probe on every
node of the bench and of the monitor, down to the cells' internal nets, printed each node
at every Newton iteration of the failing steps. With the rail at 3.3 V the failing step is
5.2 ns long, from 0.516 us, across supply_ok's release at a core supply of 0.62 V.
dvdd_alive goes from 0.47 to 1.04 V in the first iteration, dd_n to -1.8 V in the second,
and por_n rises. The stack nodes of the two reset synchroniser flops then swing to -11 and
+7 V, reset_n reaches 5.7 kV, and after 30 iterations every node stands near 1e47 V. With
the rail at 3.6 V the failing step is 0.4 ns long, on the enable edge at 1.1 us. The bench's
en buffer overshoots to 1.96 V, then the clock gate and the first reset synchroniser flop
run away, up to 1e69 V. In both runs ngspice retries from that iterate at ever shorter
steps, one evaluation each, down to 6e-20 s. pd stays at its 2.057 V (2.357 V at 3.6 V)
until the last iteration. ngspice names the first node in the netlist's order that has not
converged, and pd is the first there that no source holds. With the reference's lines moved
below the monitor, the 3.3 V run stopped in the same step at node vref, and with refsup tied
to avdd it stopped in the same step at pd.

The 60 MHz pacing sine held the step through its truncation error only, and let the 5.2 ns
step through. vpace is now a PWL with a corner every 5 ns up to 1.2 us. Every corner is a
breakpoint, so steps stay under 3 ns through the power-up and the enable edge. The first
2 us then went through in all 18 trial runs, at 2.7, 3.3 and 3.6 V, with corners every 4,
5 and 6 ns and en edges of 1 and 20 ns. With the step cap still at 50 ns, the whole run at
3.6 V went through but printed 34.6 uA with rst_n low in the enabled window. At 6.65 us a
41 ns step across the slow rise of bias_ok sent Newton through ls_down and ctrl, and the
retries from that iterate converged with ctrl's flops flipped (calibrated and done_s set,
ok_s, en_s and the first reset synchroniser stage cleared), with no input changing. ctrl
went back through reset, and was still in DELAY at 25.3 us. A retry can therefore also end
in a wrong state without any message, so a run that goes through is judged by its
printed states (rst_on, code_on) as well. The step is now held to 5 ns, as in the other
whole-monitor benches, and a run takes about 9.5 minutes.

The reference mirror's own supply refsup now ramps with the rail. At full rail from the
start, it held iref about 0.62 V above the ramping avdd, and the 10 uA went into avdd
through the drain junction of the mirror's input switch XM1, whose well is avdd. The
current paths are as before (iref, avdd and dvdd counted apart), and the windows lie long
after the ramp.

| rail | enabled | disabled | rst_n at 25.3 us | run |
|---|---|---|---|---|
| 2.7 V | 34.05 uA | 37.6 nA | low, WAIT below the threshold | to its end |
| 3.3 V | 24.33 uA | 38.8 nA | high | to its end |
| 3.6 V | 24.85 uA | 38.9 nA | high | to its end |
| 3.3 V, en never rising (`--at en_on=0`) | 0.036 uA | 36.1 nA | low | to its end |

These are `signoff sim signoff/monitor.toml supply --corner typical` runs of the bench as
it stands, at code 16 in every run. With en held low, the enabled figure falls to the
disabled level. The stand-ins at a 2 ns step cap of the bench before this change read
24.3 and 24.8 uA at 3.3 and 3.6 V.

## Injection runs stopped at a 5 ns step

Three of the injection sweep's transistor runs (divider and core with a sine on avdd)
stopped with "timestep too small" with the step held to 5 ns. Where in the run they stopped
was not recorded, so the mechanism is not shown. Held to 2 ns, or to 1/25 of the sine's
period where that is shorter, every run of `make injection` at d30e900 went through, and `model/injection.py`
fails a run whose log says it was aborted rather than reading its partial waveform.

The 3.3 V supply run of the CI run at 34aca76, repeated by ngspice with its currents and
states written out, shows what the two windows average. From 25.3 to 25.8 us rst_n is
high and en_a is high, and the total current averages 24.33 uA between the spikes of the
clock edges. From 40 to 48.3 us, with en_a low, the floor has settled: it averages 38.1 nA
against 39.5 nA in the measured window (48.3 to 48.8 us), and the clock-edge spikes of
about ±50 uA balance out over whole periods. rst_n stays high in the disabled window, as
the hold flop keeps it.

## Wake after a short sleep reset the core

With the rail at 3.3 V, a wake after 0.3 us of sleep asserted rst_n for 4.0 us at
fast_hot, and wakes after 0.3 and 1 us did so at ss, 125 C and 1.32 V. In sleep en_b holds
bias_ok low and cuts the bias detector's current, and the detector's node y returns to the
rail only through MPBPU (0.3/100 um). After a short sleep y is still low, so bias_ok rose
3 to 5 ns after en_a and then dipped once while the detector's current came back. WAKE
qualified bias_ok alone for four clocks and handed rst_n from the hold flop to comp_ok
0.70 us after en_a, while comp_ok needs 0.80 us at fast_hot and 0.99 us at ss, 125 C. The
brown-out capture then cleared intact, and ctrl went through WAIT and the release delay
again. After the 5 us sleeps of the wake bench bias_ok came 1.27 to 1.75 us after en_a,
later than comp_ok, which hid the fault.

WAKE now hands over once comp_ok and bias_ok both read high through their synchronisers.
ok_s is not read in the first four clocks of WAKE, because after a sleep of a clock or two
it can still hold a sample from before the sleep. Where comp_ok never reads high, WAKE
also hands over after 20 clocks (2.0 us after en_a), and the low comp_ok then asserts
rst_n. A rail that fell in sleep reads high at first all the same, as the next note shows.
The slowest comparator seen at wake came 1.17 us after en_a, at vfall + 20 mV at ss, 125
C. The bias detector is unchanged, so the core was not redrawn. The wake bench now sleeps
0.3 and 1 us at 3.3 V besides its two 5 us sleeps, and the logic bench's bias model
reports bias within 3 ns of a wake after an off time under 2 us, with comp_ok 0.8 us after
en_a.

| corner | wake_resets, ctrl of 8dc8a4a | wake_resets, now | wake time, now |
|---|---|---|---|
| fast_hot | 1 | 0 | 1.63 to 1.93 us |
| typical | 0 | 0 | 1.13 to 1.72 us |
| slow_cold | 0 | 0 | 1.42 to 1.73 us |
| ss, 125 C, 1.32 V | 2 | 0 | 1.43 to 2.22 us |
| ff, -40 C, 1.08 V | not run | 0 | 1.23 to 1.42 us |

Each figure is from one run of the wake bench on the extracted core by `signoff sim
signoff/monitor.toml wake --corner CORNER`, with `--at temp=125 --at vdd=1.32` on
slow_cold and `--at temp=-40 --at vdd=1.08` on fast_hot for the crossings. The run with
the earlier ctrl at ss, 125 C is that command's slow_cold deck with its temperature and
core supply edited, run by ngspice, and the bias and comparator times come from the same
decks with their waveforms written out. The earlier ctrl's one reset at fast_hot came in
the window of the 0.3 us sleep, and the same ctrl counted none in the CI run at 34aca76,
whose wake bench had only the 5 us sleeps, so wake_resets moves with the short sleeps.

## Brown-out in sleep reported late at wake

The wake bench also lets the rail fall to 2.90 V during a 5 us sleep. rst_n fell 2.33 us
after en at fast_hot, 3.26 us at typical and 4.38 us at slow_cold (3.50 us at ss, 125 C),
against the 3 us of the project's row wake_low_rail_assert, in the runs of the table
above. The divider's switch opens the string at its foot in sleep, so the string floats up
toward the rail. In a shortened deck of the same sleep and fall the tap stood at 2.75 V
after 5 us at typical. At wake the tap falls
back through the units' resistance and capacitance and crosses vref about 3 us after en_a
at typical. Until then comp_ok reads the rail as high whatever its level, and ctrl hands
over on that reading. The earlier ctrl asserted at the same moment, 4.39 us after en at
slow_cold in a shortened deck of the same sleep and fall run by ngspice, because rst_n
falls only when comp_ok does. A tap that starts low in its place would slow every wake
with a good rail, since a rail 20 mV above the threshold leaves the tap only 8 mV to
settle into. The mend belongs to the divider, for example a tap held near its working
level through sleep or a faster string at wake, and is not made here. The row stays listed
as missed.

With the fall to 2.90 V taken out of the fast_hot deck of the CI run at 18999ae (run by
ngspice), rst_n stayed high after the last wake, so the row's measure found no fall and
printed no figure, and the same deck's wake_resets stayed 0.

## Supply run at 2.7 V stopped after the wake change

In the CI run at 18999ae the supply bench's run with the rail at 2.7 V stopped with
"timestep too small" at 6.606 us ("trouble with node vref"), while the runs at 3.3 and
3.6 V went to their end. It stopped 5.8 ns after a rising edge of the bench's 1 MHz clock,
1.0 us after en_a rose, while the bias and the divider's tap were still settling (the tap
at 1.40 V against 1.08 V settled). The same deck at commit 34aca76 went through. ctrl runs
here as its synthesised netlist on the kit's transistors, and the wider count changed that
netlist, so the step sequence differs from that run's. Repeated by ngspice with its
waveforms written out, the run stops at the same time again, which is the ngspice defect
of the runs that stop at switching events. The same deck with only the step cap changed to
4 ns went to its end and gave 34.66 uA enabled and 39.05 nA disabled at code 16, against
34.05 uA and 38.27 nA in the CI run at 34aca76, so the supply rows stand in the pending
list as "tool:" rows with this stand-in. Which device diverges first was not traced.

## Function run at slow_cold reached the run limit

In the CI run at 18999ae the function bench at slow_cold had not finished after signoff's
30 minutes, while its runs at typical and fast_hot took about 23 minutes each. That run
took 142 minutes in all on its machine against 72 minutes for nearly the same runs at
34aca76, so every run was about twice as long. The bench now has 60 minutes. With them,
`signoff sim signoff/monitor.toml function --corner slow_cold` at commit 6f041c9 went to
its end in 38 minutes with every check met (ok = 1) and no desync.

## CI over two hours

The CI run at 18999ae took 142 minutes, and the same commit's landing run did not finish
within two hours. Two things set the time. The whole-monitor benches held every step to
5 ns, so the count of time points followed the simulated time (36,756 points for the
181 us of a trip run), and 971 CPU-minutes of runs need about two hours on 8 cores however
they are packed. signoff starts the runs in the order of the rows, the locked rows first,
so the three function runs, the longest single runs (38 minutes at slow_cold), started
only after every trip, emi, release, wake, assert and supply run, 74 minutes in.

Four changes, none to a limit, a row's corners or its sample count:

- The step cap of the whole-monitor benches is 10 ns, but for wake, release_fast and supply
  (below). Each deck of the CI run at 18999ae rerun by ngspice with only the cap changed
  gave the same figures: trip typical vfall 2.997671 V against 2.997692 V,
  vrise 3.048031 V against 3.048035 V, hysteresis 50.36 mV against 50.34 mV; trip slow_cold
  vfall 2.997856 V against 2.997861 V; release slow_cold sample 1 6.584, 4.018 and 7.403 us
  against 6.581, 4.017 and 7.402 us; function slow_cold ok = 1 with vrise_h 3.055592 V
  and vfall_h 3.000796 V against 3.055594 V and 3.000773 V at 5 ns (the `signoff sim` run
  at 6f041c9 above), in 22 minutes. The typical trip run has half the time points (18,792),
  and its first 30 us took 78 s of analysis against 144 s at 5 ns. A 20 ns cap stopped the
  same typical trip run with "timestep too small" at 66.1 us, so the cap stays at 10 ns.
  Trip slow_cold sample 6, which stopped at 87.0 us at 5 ns in every CI run since e2e814d,
  went to its end at 10 ns: vfall 2.99914 V, code 17, residual -0.43 steps,
  as its 2 ns stand-in. The wake bench keeps 5 ns: at 10 ns its run at slow_cold stopped
  with "timestep too small" at 109.37 us, at the low-rail assertion, and the bench is three
  runs, so the cap costs little there. That choice was made after seeing the stop. The
  supply bench, whose ctrl runs on the kit's transistors, now holds steps to 4 ns: at 5 ns
  its run at 2.7 V stopped (see above), and at 4 ns all three of its runs, repeated by
  ngspice from the decks of the CI run at 18999ae, went to their end in about 18.5 minutes
  each, with 34.66, 24.06 and 24.50 uA enabled and 39.05, 40.39 and 40.49 nA disabled at
  2.7, 3.3 and 3.6 V.
- The trip bench's falls at codes 16 and 17 span 3.03 to 2.97 V in 30 us, as the trimmed
  fall does, instead of 3.04 to 2.96 V in 40 us. In the CI run at 18999ae the untrimmed
  falls of the 32 runs that finished lay at 2.9877 to 3.0068 V. The new deck at 10 ns,
  from the same run's decks, gave at typical sample 5 2.997521, 2.988820 and 2.991349 V
  (vfall, code 16, code 17) against 2.997523, 2.988823 and 2.991374 V; at fast_hot
  sample 5, the lowest untrimmed fall, 3.010334, 2.987655 and 2.990129 V against 3.010329,
  2.987666 and 2.990125 V; and at slow_cold sample 4 2.995572, 2.992357 and 2.995595 V
  against 2.995580, 2.992298 and 2.995608 V, in 10.7 minutes against 21.2.
- release_fast_ramp reads a bench of its own, release_fast: the release bench's last
  power-up alone, after a power-up in 10 us and a release, the rail lost for 5 us and back
  in 1 us, 42 us in all against the release bench's 112 us. At 5 ns steps its slow_cold
  samples 1, 2 and 4 released 7.400, 7.503 and 7.603 us after the crossing, against 7.402,
  7.503 and 7.602 us on the release bench in the CI run at 18999ae. Its own desync row
  counts its log, as for every whole-monitor bench. With its stimulus off (the rail held
  up after the first power-up), its nominal deck at slow_cold found no loss and no second
  crossing and printed no release time.
- The model bench's transistor run is the trip deck stopped at the end of its trimmed
  fall (80 us), with the trip deck's stimulus and step cap and only its vfall measure.
  `signoff sim signoff/monitor.toml model --corner typical` gave vfall_transistor_v
  2.9977 V and model_agreement 0.136 mV, as in the CI run at 18999ae, in 4.8 minutes.

The clean-clone CI run at 176486a, with these changes, took 81 minutes (577 CPU-minutes)
against 142. The function runs started 47 minutes into the monitor's runs instead of 74,
and the trip runs took about 7 minutes each at typical and 13 at slow_cold, against about
12 and 21. It showed three things to mend:

- Trip typical sample 3 stopped with "timestep too small" at 67.4 us, on the comparator's
  falling crossing in the trimmed fall; at 5 ns, in the CI run at 18999ae, it had gone to
  its end. Its deck repeated by ngspice with the waveforms written out stops at the same
  time, with the rail at 2.99520 V and comp_d still high, 0.05 mV above the rail level at
  which comp_d falls in the 5 ns run, every step before it 10 ns long. Its deck from that run, repeated by ngspice with the step held to 5 ns, went to
  its end with vfall 2.995153 V, vrise 3.041035 V, hysteresis 45.88 mV, code 16, a
  residual of -1.87 steps and 0 desyncs, the same figures as at 5 ns before, and stands in
  for it. threshold_fall is a "tool:" row again. With one stop in each of the two sets of
  33 trip runs, the trip bench keeps 10 ns.
- release_fast slow_cold sample 7 stopped at 6.61 us, during the first power-up, while the
  other nine samples went through. The bench is ten short runs, so it keeps 5 ns, as wake
  does; that choice, too, was made after seeing the stop. At 5 ns,
  `signoff sim signoff/monitor.toml release_fast --corner slow_cold` took all ten samples
  to their end: 7.400 to 7.800 us, 0 desyncs, sample 7 at 7.603 us. In that run of
  sample 7, written out by ngspice, bias_d falls at 6.628 us with the rail near 2.2 V and
  comp_d pulses high for 14 ns at 6.688 us, the power-up pulse of G13 in the design review
  table, so the 10 ns stop at 6.61 us lies at that event. The rest of the run is as the
  bench intends: rst_n rises at 16.13 us and falls 0.26 us after the rail starts to fall,
  and after the rail crosses 3.05 V again at 26.92 us a whole search runs (cal_d high from
  28.13 to 30.63 us) before rst_n rises at 34.53 us.
- The planted divider fault was not caught: under it the threshold moves to about 3.033 V,
  above the start of the trimmed fall, so the shortened transistor run found no fall and
  the model bench ended with an error, which leaves model_threshold without a value
  rather than failing it. With the full trip deck the bench had ended normally under the
  fault in the CI run at 18999ae. The model's own figures no longer depend on the
  transistor run: where that run gives no falling threshold, the bench prints the rest and
  leaves out the agreement figures, whose row then has no value. `signoff sim signoff/monitor.toml model --corner typical` on a copy
  with the fault's patch applied gave model_threshold 3.03316 V, outside its limits, and
  no value for model_agreement; without the patch, at slow_cold, model_agreement
  0.083 mV, as in the CI run.

The clean-clone CI run at 5b1c57d, with those mends, took 82 minutes (4,910 s). The
monitor's runs took 73 minutes and the planted faults 6, all three caught. It ended in
SIGNOFF OPEN, with trip typical sample 3 stopped as before and every other run through.
