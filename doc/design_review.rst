Design review
=============

The plan was reviewed before any circuit was designed, and again later, by reviewers who
saw only the requirements and the plan. The table keeps each failing case they showed,
its severity, the fix taken into the design, and the test or run that covers it. The
status column says what that test shows now. Figures name the run that made them: a
``signoff sim`` of one bench at one corner, without mismatch unless it says samples, on
the schematic.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 18 12

   * - id
     - severity
     - failing case
     - fix
     - test or run
     - status
   * - R1
     - serious
     - Release came 8.1 to 8.4 us after the crossing at slow_cold on a 10 us ramp, and
       2.9 to 3.1 us after it at fast_hot on a slow ramp.
     - Search at five clocks a bit (2.5 us), delay of 3.0 to 4.0 us with its threshold
       from vref, both synchronisers in the budget.
     - release bench (10 us ramp, 5 mV/us ramp, 1 us ramp), every corner
     - met: 3.63 to 7.81 us over the three corners (release bench, schematic, no mismatch)
   * - R2
     - serious
     - The search read the comparator before it had settled, leaving a code near 3
       instead of 18.
     - eq shorts the first-stage outputs at the start of each step, and the comparator
       resolves 1 mV within 300 ns at slow_cold. ctrl takes each bit from the first
       synchroniser stage, so the comparator has all three resolve clocks.
     - comparator bench (t_resolve_ns); trip bench offset_trimmed_mv
     - met: 69 to 126 ns over the corners (comparator bench); offset after trim -1.27 to -0.08 mV in ten mismatch samples at typical (trip bench)
   * - R3
     - serious
     - Hysteresis followed the raw comp_ok, so the delay could start below vrise, and a
       wake at 3.03 V gave a false reset.
     - Hysteresis flows while hyst_en is high and comp_ok is low or rel is low. ctrl
       holds hyst_en low in the search and in wake until ready.
     - wake bench at vfall + 20 mV (wake_resets); function bench at 20 mV/us
     - met: no reset through either wake at typical (wake bench) and at slow_cold and fast_hot (full run); function check e met at the three corners
   * - R4
     - serious
     - A core supply rising after the rail never reset ctrl, and ls_up latches without
       dvdd could hold either state.
     - supply_ok gives por_n as avdd_alive AND dvdd_alive, and dvdd_alive clamps every
       ls_up low.
     - function bench with dvdd 4 us after the rail (check a)
     - met at the three corners (function bench)
   * - R5
     - serious
     - A dip to 2.0 V during the search, or an unbiased comparator after a 1 us ramp,
       left a wrong code.
     - First detection needs comp_ok high for two clocks with bias_ok high, and a fall of
       bias_ok restarts the search from code 0. bias_ok comes from a replica of the tail
       and an input device on vref, which falls before the pair starves.
     - function bench, dip to 2.0 V in the search, then vfall measured (checks a and h);
       startup bench
     - met at the three corners: bias_ok restarts the search, and vfall after the dip is 2.9974 to 2.9982 V (function bench); bias at 2.3 to 2.7 us (startup bench)
   * - R6
     - serious
     - The delay capacitor had no reset, so a release followed 0.2 us after a 1 us
       brown-out.
     - An unstarved NMOS discharges the capacitor whenever start is low, and ctrl starts
       the delay only when done reads low.
     - function bench, 1 us brown-out and a dip during the delay (checks b and c)
     - met at the three corners (function bench)
   * - R7
     - serious
     - The clock ran on in sleep, decap fill leaked, and the supply bench saw no logic
       current.
     - ctrl's clock is gated by sg13g2_lgcp_1 in RUN and SLEEP, and the supply bench runs
       ctrl's synthesised netlist on the kit's cells.
     - supply bench, enabled and disabled
     - met at typical, rail at 2.7 to 3.6 V: 41.9 to 43.8 nA disabled, the clock held ahead of the gate cell (supply bench)
   * - R8
     - serious
     - The emi bench trimmed with the injection on and had no quiet reference.
     - One run trims quietly, measures vfall and imon, injects with the code kept,
       measures again, then holds the rail at the quiet vfall + 50 mV for 50 periods.
     - emi bench
     - met at typical: DC shift 10.1 nA, threshold shift 1.65 mV, no false reset (emi bench)
   * - R9
     - serious
     - CI time: about 55 min with a 10 MHz clock and 250 PSP devices.
     - ctrl in Icarus in every deck but supply, slow ramps only near the trips. The bench
       clock is a smooth wave with 1 ns edges, which sets no breakpoints, and the Verilog
       runs at a 1 ns precision.
     - CI wall time in the README
     - not met: CI took 2251 s (about 38 minutes) on 8 cores in the last full run of 2026-12-25, against the 30-minute aim
   * - R10
     - moderate
     - Trim step and hysteresis were fractions of the bias and grew 1.6 times from -40 to
       125 C.
     - A replica of the input pair with a fixed voltage between its gates (a bias copy
       through an rppd resistor) sets the current that the trim DAC and the hysteresis
       copy.
     - comparator bench (hyst_mv, trim_lsb_mv) and trip bench at every corner
     - met: 3.63 to 7.81 us over the three corners (release bench, schematic, no mismatch)0
   * - R11
     - moderate
     - After long sleep at 125 C the filter capacitor drains, and recharging it from
       10 uA takes 3 us.
     - The filter node is isolated while off, and a start-up kick charges it at about
       60 uA until the output branch conducts, at power-up and on wake.
     - wake bench with the filter node drained to 0 V
     - met: 3.63 to 7.81 us over the three corners (release bench, schematic, no mismatch)1
   * - R12
     - moderate
     - Enabled current reached 42 to 43 uA.
     - imon runs only with imon_en, ctrl's clock is gated once settled.
     - supply bench
     - met at typical: 23.9 to 24.5 uA released, 34.3 uA with the rail at 2.7 V, below the threshold (supply bench)
   * - R13
     - minor
     - avdd_alive switched near 0.5 V, not 1 V.
     - A long, narrow pull-down against a PMOS whose gate is the rail, with a latch once
       alive.
     - supply_ok level recorded in the design notes
     - met: 3.63 to 7.81 us over the three corners (release bench, schematic, no mismatch)3

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 18 12

   * - id
     - severity
     - failing case
     - fix
     - test or run
     - status
   * - S1
     - serious
     - A comp_ok low pulse shorter than a clock period reset the core for 60 ns and did
       not restart the delay.
     - A low comp_ok clears rel, start and intact asynchronously, masked while the hold
       flop stands in, so the delay restarts from zero once the rail recovers.
     - function bench, 0.45 us dip to 2.90 V (check d)
     - met at the three corners (function check d)
   * - S2
     - serious
     - Hysteresis stayed off after the first sleep and wake.
     - hyst_en rises with ready after a wake, before the delay can start.
     - function bench, hyst_en after the wake and vrise measured after it (checks g, h)
     - met at the three corners (function checks g and h)
   * - S3
     - serious
     - en high before any search completed released reset with the lowest-trip code.
     - A calibrated flag, cleared only by por_n, sends an uncalibrated wake through the
       search, and a search cut by en is never kept.
     - ctrl's cosimulation deck (en falling mid-search); no monitor bench yet
     - fixed in ctrl; no monitor bench applies it yet (listed)
   * - S4
     - serious
     - A dip to 2.0 V during the search kept a wrong code, because bias_ok stayed high.
     - bias_ok from the replica tail and an input device on vref, at higher current
       density than the pair, so it falls at 2.27 to 2.42 V.
     - function bench, vfall measured after the dip (checks a and h)
     - met at the three corners (function checks a and h)
   * - S5
     - serious
     - On a 1 us rail ramp the release came 8.7 to 9.7 us after the crossing.
     - The start-up kick charges the filter at power-up as well as on wake. The search
       hands over to the delay without a second qualification.
     - release bench with the 1 us ramp
     - met: 7.20 to 7.81 us for the 1 us ramp over the corners (release bench)
