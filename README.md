# dentil-sentry

dentil-sentry is a self-calibrating brown-out and power-on-reset monitor for the 3.3 V
rail (`avdd`) of automotive body-controller chips on IHP SG13G2. It holds the 1.2 V core
in reset (`rst_n` low) while the rail is below its 3.00 V falling threshold. The
comparator's offset is trimmed once, at the first rising crossing of the rail, by a
successive-approximation search, and reset is released after a current-starved delay.
Its 10 uA bias passes through a Redouté feedback current mirror. The loop holds the
mirror's input node at low impedance, and an RC filter at the output gates keeps 1 MHz
interference on the bias input out of the bias currents. A Python model (`model/monitor.py`)
predicts the falling threshold, hysteresis, EMI-induced shift and noise from block runs at
each corner, and the datasheet (`doc/datasheet.md`) is written from it and from the
sign-off runs.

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

![ctrl after the stock OpenROAD flow, drawn by flow/image.py (make flow-png)](doc/ctrl_routed.png)

## Results

The core (mirror and comparator, 0.110 mm2 of drawn area with its capacitors) is drawn by
`layout/core.py`, passes the kit's KLayout DRC and LVS, and is extracted for every
whole-monitor bench and the model's block runs. The divider, delay, level shifters,
supply_ok and ctrl are simulated from their schematics, ctrl as its synthesised netlist.
Figures without a sample count are from the nominal run at each corner. The table is
written by `make datasheet` from the values of the run that it names, and the datasheet
(`doc/datasheet.md`) gives the same figures as minimum, typical and maximum.

<!-- begin results -->
<!-- end results -->

## Use

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 with its XSPICE code
models, Yosys with `read_slang`, xschem, Icarus Verilog 13, OpenROAD-flow-scripts under
`FLOW_HOME`, KLayout's Python module (`PYTHON_EXE`), Python 3 with venv (numpy, scipy,
matplotlib and pytest are installed into `build/venv`), and `signoff`, the project's
sign-off tool. Only a `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list in `signoff/pending`.

Run the whole monitor at the typical corner and print its thresholds and release times:

    make typical

Pass the tests, as CI does (netlists, ctrl's builds, the core's layout, pytest, the kit's
DRC and LVS decks and the project's own layout rules on the core, and `signoff run` on each
configuration in `signoff/`, which also runs the model, the logic bench, the flow and the
planted faults):

    make test

`make sim BENCH=trip CORNER=slow_cold` runs one bench at one corner, and
`make sim BENCH=model CORNER=fast_hot` the model's block runs, its prediction and its
transistor run at one corner.

`make flow` takes ctrl through the stock OpenROAD flow in `build/flow/`, times the routed
block at the kit's slow and fast Liberty corners with a 5% derate, and prints its worst
setup and hold slack and its count of routing, antenna, slew, capacitance and fanout
violations. `make flow-png` draws `doc/ctrl_routed.png` from the flow's GDS.

`make injection` runs the supply-injection sweep from 1 to 400 MHz on the model of the
rail path and writes `doc/injection.md`. `make datasheet VALUES=... RUN=...` writes the
results table above, the datasheet's characteristics and its plots from the `values.csv`
of a `signoff run` of the monitor.

