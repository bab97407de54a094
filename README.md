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

## Results

Figures are from the schematic (no layout is drawn yet), without mismatch unless samples
are named. The run that made each one is named in the last column: "full run" is
`signoff run signoff/monitor.toml` on a clean clone of this repository on 2026-12-25,
and "bench" is `signoff sim` of that bench alone at the corners given, during design.

| row | limit | result | run |
|---|---|---|---|
| falling threshold after trim | 2.975 to 3.025 V | 2.9896 to 3.0013 V (typical and slow_cold, 16 of 20 mismatch samples) | full run; some runs stop, see below |
| hysteresis | 30 to 70 mV | 44.9 to 51.8 mV over the corners | full run |
| mirror DC shift, 5 uA at 1 MHz | under 50 nA (20 nA stretch) | 10.1 nA at typical | emi bench |
| mirror output ripple, 5 uA at 1 MHz, block alone | under 1% | 0.080 to 0.215% over the corners | mirror_emi bench |
| mirror output DC shift, 5 uA at 1 MHz, block alone | under 50 nA | 3.2 to 3.7 nA over the corners | mirror_emi bench |
| falling threshold shift with injection | under 5 mV | 0.7 to 1.7 mV over the corners | full run |
| false resets at vfall + 50 mV with injection | 0 | 0 at typical | emi bench |
| release after the rising crossing | 3 to 8 us | 3.6 to 7.9 us over the corners, 10 us, 5 mV/us and 1 us ramps | full run and release bench |
| wake from enable | under 3 us | 1.4 to 1.7 us over the corners | full run |
| trim kept through sleep | kept | kept at every corner that ran | full run |
| reset assertion, 100 mV step | under 1 us | 0.23 to 0.28 us over the corners | full run |
| supply current enabled / disabled | 45 uA / 200 nA | 23.9 to 34.3 uA / 41.9 to 43.8 nA at typical, rail at 2.7, 3.3 and 3.6 V | supply bench |
| whole sequence (function) | ok | ok at the three corners | full run |
| mirror phase margin | over 45 deg | 98.8 to 99.2 deg over the corners, rail at 2.7 and 3.6 V | mirror_loop bench |
| bias start-up after a 1 us ramp | under 5 us | 2.7 to 2.8 us over the corners | startup bench |
| comparator resolution, 1 mV | under 300 ns | 69 to 126 ns over the corners | full run |
| model, logic bench, flow | | not built | listed |

Some runs of the whole-monitor benches stop with "timestep too small" at a switching
event, so their rows stand in `signoff/pending` until every run goes through. The design
notes have the details.

## Use

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 with its XSPICE code
models, Yosys with `read_slang`, xschem, KLayout's Python module (`PYTHON_EXE`), Python 3
with venv, and `signoff`, the project's sign-off tool. Only a `signoff run` that ends in
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list in `signoff/pending`.

Run the whole monitor at the typical corner and print its thresholds and release times:

    make typical

Pass the tests, as CI does (netlists, ctrl's builds, pytest, and `signoff run` on each
configuration in `signoff/`):

    make test

`make sim BENCH=trip CORNER=slow_cold` runs one bench at one corner.

CI (`.ci/run`) took 2251 s (about 38 minutes) of wall time on this 8-core machine in the last full run of 2026-12-25, which ended in SIGNOFF OPEN. The specification aims at 30 minutes.
