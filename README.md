# dentil-sentry

dentil-sentry is a self-calibrating brown-out and power-on-reset monitor for the 3.3 V
rail (`avdd`) of automotive body-controller chips on IHP SG13G2. It holds the 1.2 V core
in reset (`rst_n` low) while the rail is below its 3.00 V falling threshold. The
comparator's offset is trimmed once, at the first rising crossing of the rail, by a
successive-approximation search, and reset is released after a current-starved delay.
Its 10 uA bias passes through a Redouté feedback current mirror. The loop holds the
mirror's input node at low impedance, and an RC filter at the output gates keeps 1 MHz
interference on the bias input out of the bias currents.

## Block diagram

```
 avdd ─────┬────────────────────────────────────────────────────────────────┐
           │                                                                │
     ┌─────┴─────┐  tap   ┌────────────── core (spice/core.spice) ───────┐   │
     │ divider   ├───────►│ comparator: PMOS pair, two stages,           │ comp_ok, bias_ok
     │ 3:2 rhigh │  vref ►│   hysteresis, 5-bit trim DAC, cal and eq     ├──► ls_down ──┐
     └─────┬─────┘        │ Redouté feedback mirror, gate filter ───► bias├──► imon      │
 iref ─────────────────────►                                              │              │
           │ en_a         └────────▲───────────────────────▲──────────────┘              │
           │                       │ trim, cal, eq, rel,   │ bias                        │
           │                       │ hyst_en, en_a         │                             │
           │                       │                  ┌────┴────┐ done                  │
           │                       │                  │ delay   ├──► ls_down ──┐         │
           │                       │                  └────▲────┘              │         │
           └──────────────── ls_up (clamped) ◄─────────────┘ start             ▼         ▼
 dvdd ── clk, en, trim_ovr, trim_in, imon_en ──►  ctrl (rtl/ctrl.sv) ──► rst_n, ready, trim_out
                    supply_ok: por_n = avdd_alive AND dvdd_alive ──► ctrl reset, ls_up clamp
```

![Layout of the core: mirror and comparator](doc/core_layout.png)

## Results

The core (mirror and comparator, 0.110 mm2 of drawn area with its capacitors) is drawn by
`layout/core.py`, passes the kit's KLayout DRC and LVS, and is extracted for every
whole-monitor bench. The divider, delay, level shifters, supply_ok and ctrl are
simulated from their schematics, ctrl as its synthesised netlist. Figures without a
sample count are from the nominal run at each corner. "CI run" is the clean-clone run of
`.ci/run` of 2026-12-26 at commit 4b63ca2, whose `signoff run signoff/monitor.toml` gives
the whole-monitor and block rows, and whose `signoff run signoff/core.toml` ("core run")
gives the extracted core's own row. "Stand-in" is the repeat of a run that stopped, with
the step held to 2 ns (see below).

| row | limit | typical | slow_cold | fast_hot | netlist | run |
|---|---|---|---|---|---|---|
| falling threshold after trim, 10 samples | 2.975 to 3.025 V | 2.9950 to 3.0036 V | 2.9952 to 3.0036 V (sample 6 from its stand-in, 2.9991 V) | 2.9936 to 3.0103 V | extracted core | CI run, stand-in |
| hysteresis | 30 to 70 mV | 50.3 mV | 54.8 mV | 48.1 mV | extracted core | CI run |
| mirror DC shift, 5 uA at 1 MHz | under 50 nA (20 nA stretch) | 3.44 nA | 3.04 nA | 3.16 nA | extracted core | CI run |
| threshold shift with injection | under 5 mV | 0.024 mV | 0.034 mV | 0.011 mV | extracted core | CI run |
| false resets at vfall + 50 mV with injection | 0 | 0 | 0 | 0 | extracted core | CI run |
| release after the rising crossing (10 us, 5 mV/us and 1 us ramps) | 3 to 8 us | 3.98 to 7.30 us | 4.23 to 7.60 us | 3.62 to 7.20 us | extracted core | CI run |
| release after a 1 us ramp, 10 samples | 3 to 8 us | | 7.40 to 7.80 us | | extracted core | CI run |
| wake from enable | under 3 us | 2.02 to 2.12 us | 1.92 to 2.13 us | 2.13 to 2.33 us | extracted core | CI run |
| trim kept through sleep, no reset | kept, 0 | kept, 0 | kept, 0 | kept, 0 | extracted core | CI run |
| reset assertion, 100 mV step | under 1 us | 0.357 us | 0.273 us | 0.479 us | extracted core | CI run |
| drops to 1.0 and 1.3 V in 20 and 200 ns | reset within 1 us | 4 of 4 | 4 of 4 | 4 of 4 | extracted core | CI run |
| supply current enabled, rail 2.7 / 3.3 / 3.6 V | 45 uA | 34.2 / 24.3 / 24.8 uA (3.3 and 3.6 V from stand-ins) | | | extracted core | CI run, stand-in |
| supply current disabled, rail 2.7 / 3.3 / 3.6 V | 200 nA | 37.2 / 39.3 / 39.4 nA (3.3 and 3.6 V from stand-ins) | | | extracted core | CI run, stand-in |
| whole sequence (function) | ok | ok | ok | ok | extracted core | CI run |
| steps where ctrl ran ahead of a rejected analog step, every whole-monitor run | 0 | 0 | 0 | 0 | extracted core | CI run |
| mirror phase margin, rail 2.7 and 3.6 V | over 45 deg | 99.0 to 99.2 deg | 98.8 to 99.0 deg | 99.0 to 99.2 deg | mirror schematic | CI run |
| bias start-up after a 1 us ramp | under 5 us | 2.61 us | 2.67 us | 2.70 us | mirror schematic | CI run |
| mirror output ripple, 5 uA at 1 MHz, block alone | under 1% | 0.126% | 0.080% | 0.215% | mirror schematic | CI run |
| mirror output DC shift, block alone | under 50 nA | 3.73 nA | 3.62 nA | 3.23 nA | mirror schematic | CI run |
| core DC shift, rail 2.7 and 3.6 V | under 50 nA | 0.23 and 0.30 nA | 0.26 and 0.28 nA | 0.13 and 0.15 nA | extracted core | core run |
| comparator resolution, codes around balance | under 300 ns | 198 ns | 156 ns | 240 ns | comparator schematic | CI run |
| delay block | 2.8 to 3.8 us | 3.28 us | 3.56 us | 3.02 us | delay schematic | CI run |
| search residual, 10 samples | within 0.75 step | -1.87 to 1.58 | -1.86 to 1.33 (sample 6 from its stand-in, -0.44) | -2.08 to 4.14 | extracted core | CI run, stand-in |
| vref load, rail at 0 V | under 0.1 uA | 0.085 uA | 0.083 uA | 0.087 uA | extracted core | CI run |
| model, logic bench, flow | | not built | | | | listed |

The core alone passes DRC with zero errors in the kit's deck and matches in signoff's LVS
(145 devices and 20 ports) and in the kit's KLayout LVS. The core run ends in SIGNOFF PASS.

Three of the 83 runs of the CI run stopped with "timestep too small": trip slow_cold
sample 6, and supply with the rail at 3.3 and 3.6 V. ngspice 45 restores nothing after a
failed step, and the kit's OSDI PSP models evaluate at the NaN iterate, so the retries
fail too. The rows of those runs stand in `signoff/pending` with reasons that start with
"tool:", and each stopped run is repeated with the step held to 2 ns as its stand-in
(design notes). Every whole-monitor run that finished printed 0 desyncs. The monitor's
run ends in SIGNOFF OPEN: besides those rows, the search residual spreads over more than
a step (listed as missed after three recorded attempts), and the model, ctrl's logic
bench and its flow are not built yet.

## Use

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 with its XSPICE code
models, Yosys with `read_slang`, xschem, KLayout's Python module (`PYTHON_EXE`), Python 3
with venv, and `signoff`, the project's sign-off tool. Only a `signoff run` that ends in
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list in `signoff/pending`.

Run the whole monitor at the typical corner and print its thresholds and release times:

    make typical

Pass the tests, as CI does (netlists, ctrl's builds, the core's layout, pytest, the kit's
DRC and LVS decks and the project's own layout rules on the core, and `signoff run` on each
configuration in `signoff/`):

    make test

`make sim BENCH=trip CORNER=slow_cold` runs one bench at one corner.

CI (`.ci/run`) took 2816 s (about 47 minutes) of wall time on this 8-core machine in the
run of 2026-12-26 on a clean clone of commit 4b63ca2 with an empty HOME, which ended in
SIGNOFF PASS for the core and SIGNOFF OPEN for the monitor. The specification aims at 30
minutes.
