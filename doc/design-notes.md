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
reads high and the trip lies between that code and the next. The residual was always on
one side, up to one step. The fixed unit on o1 (MNUFIX) now sinks from o1 only while cal
is high and goes to the dummy load after calibration. That moves the trip by half a
step, so the residual is centred. The trip bench reads the residual from vfall and the
divider ratio (tap over avdd on a quiet plateau), not from vref at the crossing, and
measures the step itself from two falls at codes 16 and 17 through trim_ovr.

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
