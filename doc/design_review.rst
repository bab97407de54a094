Design review
=============

The plan was reviewed before any circuit was designed, and again later, by reviewers who
saw only the requirements and the plan. The first cut of the whole monitor was reviewed
once it ran. Each table keeps the failing cases shown, their severity, the fix taken into
the design, and the test or run that covers each one. The status column says what that
test shows now. Figures name the run that made them. The "CI run at 34aca76" is the
clean-clone run of ``.ci/run`` of 2026-12-26 at that commit, with an empty HOME, with the core extracted in
every whole-monitor bench. The "CI run at 18999ae" and the "CI run at 5b1c57d" are the same
kind of run of 2026-12-27 at those commits. Other runs are named where they are used.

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
     - met: 3.62 to 7.60 us over the three corners, and 7.40 to 7.80 us over ten samples after a 1 us ramp at slow_cold (CI run at 34aca76, extracted core)
   * - R2
     - serious
     - The search read the comparator before it had settled, leaving a code near 3
       instead of 18.
     - eq shorts the first-stage outputs at the start of each step, and the comparator
       resolves 1 mV within 300 ns at slow_cold. ctrl takes each bit from the first
       synchroniser stage, so the comparator has all three resolve clocks.
     - comparator bench (t_resolve_ns); trip bench offset_trimmed_mv
     - resolution met: 156 to 240 ns over the corners (comparator bench, CI run at 34aca76). Residual after trim missed: -2.08 to +4.14 steps over the 29 samples that finished on the extracted core (CI run at 34aca76, see F11)
   * - R3
     - serious
     - Hysteresis followed the raw comp_ok, so the delay could start below vrise, and a
       wake at 3.03 V gave a false reset.
     - Hysteresis flows while hyst_en is high and comp_ok is low or rel is low. ctrl
       holds hyst_en low in the search and in wake until ready.
     - wake bench at vfall + 20 mV (wake_resets); function bench at 20 mV/us
     - met: no reset through the four wakes of the wake bench at the three corners (CI run at 5b1c57d, extracted core), and function check e at the three corners (CI run at 34aca76)
   * - R4
     - serious
     - A core supply rising after the rail never reset ctrl, and ls_up latches without
       dvdd could hold either state.
     - supply_ok gives por_n as avdd_alive AND dvdd_alive, and dvdd_alive clamps every
       ls_up low.
     - function bench with dvdd 4 us after the rail (check a)
     - met at the three corners (function check a, CI run at 34aca76)
   * - R5
     - serious
     - A dip to 2.0 V during the search, or an unbiased comparator after a 1 us ramp,
       left a wrong code.
     - First detection needs comp_ok high for two clocks with bias_ok high, and a fall of
       bias_ok restarts the search from code 0. bias_ok comes from a replica of the tail
       and an input device on vref, which falls before the pair starves.
     - function bench, dip to 2.0 V in the search, then vfall measured (checks a and h);
       startup bench
     - met at the three corners: vfall after the dip 2.9969 to 3.0008 V (function check h), bias at 2.61 to 2.70 us (startup bench), CI run at 34aca76
   * - R6
     - serious
     - The delay capacitor had no reset, so a release followed 0.2 us after a 1 us
       brown-out.
     - An unstarved NMOS discharges the capacitor whenever start is low, and ctrl starts
       the delay only when done reads low.
     - function bench, 1 us brown-out and a dip during the delay (checks b and c)
     - met at the three corners (function checks b and c, CI run at 34aca76, extracted core)
   * - R7
     - serious
     - The clock ran on in sleep, decap fill leaked, and the supply bench saw no logic
       current.
     - ctrl's clock is gated by sg13g2_lgcp_1 in RUN and SLEEP, and the supply bench runs
       ctrl's synthesised netlist on the kit's cells.
     - supply bench, enabled and disabled
     - met at typical: 38.3, 39.5 and 39.6 nA disabled with the rail at 2.7, 3.3 and 3.6 V (CI run at 34aca76, extracted core)
   * - R8
     - serious
     - The emi bench trimmed with the injection on and had no quiet reference.
     - One run trims quietly, measures vfall and imon, injects with the code kept,
       measures again, then holds the rail at the quiet vfall + 50 mV for 50 periods.
     - emi bench
     - met: 3.04 to 3.44 nA over the three corners, 0.069 nA with the injection off at typical (CI run at 34aca76, extracted core)
   * - R9
     - serious
     - CI time: about 55 min with a 10 MHz clock and 250 PSP devices.
     - ctrl in Icarus in every deck but supply, slow ramps only near the trips. The bench
       clock is a smooth wave with 1 ns edges, which sets no breakpoints, and the Verilog
       runs at a 1 ns precision.
     - CI wall time in the README
     - missed: see F9
   * - R10
     - moderate
     - Trim step and hysteresis were fractions of the bias and grew 1.6 times from -40 to
       125 C.
     - A replica of the input pair with a fixed voltage between its gates (a bias copy
       through an rppd resistor) sets the current that the trim DAC and the hysteresis
       copy.
     - comparator bench (hyst_mv, trim_lsb_mv) and trip bench at every corner
     - met for hysteresis: 48.1 to 54.7 mV at the rail over the three corners (trip bench, extracted core), and 19.4 to 22.2 mV at the comparator input (comparator bench). Trim step 1.12 to 1.27 mV over the corners (comparator bench). All from the CI run at 34aca76
   * - R11
     - moderate
     - After long sleep at 125 C the filter capacitor drains, and recharging it from
       10 uA takes 3 us.
     - The filter node is isolated while off, and a start-up kick charges it at about
       60 uA until the output branch conducts, at power-up and on wake.
     - wake bench with the filter node drained to 0 V
     - met: ready 1.52 to 1.73 us after enable with the filter node drained before the wake, at the three corners (CI run at 5b1c57d, extracted core)
   * - R12
     - moderate
     - Enabled current reached 42 to 43 uA.
     - imon runs only with imon_en, ctrl's clock is gated once settled.
     - supply bench
     - met at typical: 34.1 uA with the rail at 2.7 V, below the threshold, and 24.3 and 24.9 uA at 3.3 and 3.6 V (CI run at 34aca76, extracted core)
   * - R13
     - minor
     - avdd_alive switched near 0.5 V, not 1 V.
     - A long, narrow pull-down against a PMOS whose gate is the rail, with a latch once
       alive.
     - supply_ok level recorded in the design notes
     - met: avdd_alive rises at 0.83 to 0.98 V over the three corners (supply_ok bench)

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
     - A low comp_ok clears intact asynchronously, masked while the hold flop stands in,
       and rel and start are gated by intact, so the delay restarts from zero once the
       rail recovers. The sequence reads intact through a synchroniser of its own.
     - function bench, 0.45 us dip to 2.90 V (check d)
     - met at the three corners (function check d, CI run at 34aca76)
   * - S2
     - serious
     - Hysteresis stayed off after the first sleep and wake.
     - hyst_en rises with ready after a wake, before the delay can start.
     - function bench, hyst_en after the wake and vrise measured after it (checks g, h)
     - met at the three corners (function checks g and h, CI run at 34aca76)
   * - S3
     - serious
     - en high before any search completed released reset with the lowest-trip code.
     - A calibrated flag, cleared only by por_n, sends an uncalibrated wake through the
       search, and a search cut by en is never kept.
     - ctrl's logic bench (en held low from power-up and raised late, en cutting the
       search at three points)
     - met: no code from a cut search kept, ready low, a full search at the next enable (logic bench, CI run at 34aca76)
   * - S4
     - serious
     - A dip to 2.0 V during the search kept a wrong code, because bias_ok stayed high.
     - bias_ok from the replica tail and an input device on vref, at higher current
       density than the pair, so it falls at 2.27 to 2.42 V.
     - function bench, vfall measured after the dip (checks a and h)
     - met at the three corners (function checks a and h, CI run at 34aca76)
   * - S5
     - serious
     - On a 1 us rail ramp the release came 8.7 to 9.7 us after the crossing.
     - The start-up kick charges the filter at power-up as well as on wake. The search
       hands over to the delay without a second qualification.
     - release bench with the 1 us ramp
     - met: 7.10 to 7.60 us for the 1 us ramp over the corners without mismatch, 7.40 to 7.80 us over ten samples at slow_cold (CI run at 34aca76, extracted core)

Review of the first cut
-----------------------

The first cut of the whole monitor (the schematic at commit 92432c4) was reviewed from its
netlists, benches, ctrl and run logs, with short block runs and one clean-clone CI run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 18 12

   * - id
     - severity
     - failing case
     - fix
     - test or run
     - status
   * - F0
     - serious
     - Whole-monitor runs stopped with "timestep too small" at switching events (3 of 33
       trip runs and 1 of 3 emi runs in one clean-clone CI run). ctrl in Icarus could not
       roll back, so it acted on analog steps that ngspice later rejected.
     - No fix for the stops. Newton diverges at the internal bulk nodes of switch and
       enable devices, and ngspice retries from the same NaN solution because it restores
       nothing after a failed step. Three recorded attempts did not stop every run:

       - ctrl as XSPICE digital primitives, the hysteresis current steered to a dummy
         load, switch tails held low while disabled and NMOS-only calibration switches
         (b2234e4)
       - bench supplies through 1 Ohm and 100 pF, a sine clock straight into ctrl's
         bridge and comparator logic gates 1 um long (7946524)
       - steps held to 5 ns in every whole-monitor bench (e97a3c9)

       The first removed every desync, because ngspice rolls the primitives back with the
       analog solution. A run that stops puts its bench's rows in the pending list with
       reasons that start with "tool:", and is repeated by ``signoff sim`` with the step
       held to 2 ns as its stand-in. After the fix of ctrl's race no run of the CI run at
       506aaf0 stopped; with the release gate three runs of the CI run at 4b63ca2 did.
       The supply runs then went through once the supply bench was mended (F12), and
       one trip run still stops.
     - every run of the whole-monitor benches at every corner and sample, and the rows
       trip_desyncs, emi_desyncs, release_desyncs, wake_desyncs, assert_desyncs,
       function_desyncs and override_desyncs. A stopped run counts through its "tool:"
       row and its 2 ns stand-in.
     - open: 1 of the 83 deck runs of the CI run at 5b1c57d stopped (trip typical sample 3, at 67.4 us) and stands as a tool row with its 5 ns stand-in; every whole-monitor run that finished printed 0 desyncs. Trip slow_cold sample 6, stopped at 5 ns in every CI run since e2e814d, went through at 10 ns (design notes)
   * - F1
     - serious
     - A rail drop to 1.0 V within 20 ns starved the mirror and the comparator before the
       pair could flip. out2 had no pull-down without bias, comp_ok sagged with the rail
       and still read high through ls_down, and avdd_alive only fell at 0.23 to 0.67 V.
     - A rail-low flag that needs no bias forces comp_ok low below 1.95 to 2.13 V of rail.
       MPGOOD, with its gate on vref, holds node good high only while avdd is more than a
       threshold above vref, and MNGOOD, also with its gate on vref, sinks 0.3 to 0.5 uA
       at any rail level, so good falls within 0.22 us of a drop to 1.0 V.
     - assert bench, drops to 1.0 and 1.3 V in 20 and 200 ns held 10 us (row
       drop_assert). function bench check i (rows function_typical and
       function_corners)
     - met: no drop missed, assertion 0.27 to 0.48 us at the three corners on the extracted core (CI run at 34aca76)
   * - F2
     - serious
     - Disabled current over 200 nA. The gate cell's own clock inverters toggled with the
       gate closed, and the ratioed dvdd_alive stage drew 53 to 84 nA from the rail. The
       supply bench had never run.
     - The clock is held high ahead of the gate cell while en and en_a are both low.
       dvdd_alive comes from a latch on the rail with no static path. The supply bench
       runs ctrl's synthesised netlist on the kit's cells.
     - supply bench at typical, rail at 2.7, 3.3 and 3.6 V (rows supply_enabled and
       supply_disabled)
     - met: 34.1, 24.3 and 24.9 uA enabled and 38.3, 39.5 and 39.6 nA disabled with the rail at 2.7, 3.3 and 3.6 V (CI run at 34aca76, extracted core)
   * - F3
     - serious
     - Release after a 1 us ramp at slow_cold came 7.81 us after the crossing without
       mismatch, against 8 us, and no run covered mismatch. After a last search bit of 0,
       comp_ok could still read low once cal fell, which the brown-out capture took as a
       brown-out, and ctrl qualified comp_ok again.
     - The capture mask now covers two clocks after cal falls as well as the search
       itself (cal_mask, from one flop), to let the last decision settle. The delay is
       unchanged.
     - release bench, 1 us ramp at slow_cold over 10 mismatch samples (row
       release_fast_ramp)
     - met: 7.40 to 7.80 us over the 10 samples, each with the delay run in full (CI run at 34aca76). In the CI run at 506aaf0, sample 8 met the row at 4.40 us only because ngspice skipped the delay in one step, and the release latch is now a gate (design notes)
   * - F4
     - serious
     - The emi bench read its quiet window at 3.3 V and its injected window at 3.12 V, so
       its DC shift (10.04 nA with the injection off) was the rail step. The figure came
       from imon, a scaled copy behind a second mirror, and the false-reset count read 0
       when rst_n had never been released.
     - Both windows are at vrail and open 10 us after the same rail excursion. imon copies
       the comparator's tail at four times the mirror's comparator output, and its figures
       are divided by four. The run fails when rst_n is low where the hold begins.
     - emi bench with the injection off at typical (row emi_zero_injection)
     - met: 0.069 nA with the injection off at typical on the extracted core (CI run at 34aca76)
   * - F5
     - serious
     - With trim_ovr dropped before any search had completed, code 0 stayed in use with
       ready high. The clock gate ignored trim_ovr, so no search ran until the next
       brown-out.
     - A change of trim_ovr opens the clock gate. A monitor that is neither calibrated
       nor overridden goes from DELAY or RUN back to WAIT, which drops rel and asserts
       reset, and the search runs from there. ready is gated by calibrated or the raw
       trim_ovr, so it falls with trim_out rather than two clocks later.
     - override bench, trim_ovr high from power-up and dropped in RUN (rows override_drop
       and override_desyncs); ctrl's logic bench, which fails on ready high with an
       uncalibrated code at any clock
     - met at the three corners, and the logic bench passes with 0 failures (CI run at 34aca76)
   * - F6
     - moderate
     - Statuses disagreed with the runs. R10, R11 and R13 carried a copied release figure,
       and the README, the pending list and this table gave different ranges for one
       row. Every trimmed offset that finished at typical was negative.
     - The statuses of R10, R11 and R13 are rewritten from the design notes, and every
       status names the run it comes from or reads "not measured". Three fixed units on
       o1 during calibration centre the residual (F11).
     - trip bench over the mismatch samples at every corner (rows offset_trimmed and
       trim_residual)
     - every status here names its run. The residual is still missed (F11)
   * - F7
     - serious
     - At 1 MHz the mirror's outputs followed their gate, which the follower drives from
       the filtered input node. With 5 uA at 1 MHz on the 10 uA input, 15.9% of the
       output current was ripple.
     - The outputs take their gate through an 8 MOhm rhigh resistor with 2 pF at the
       output gates, a pole near 10 kHz. The input node and the loop are unchanged. A
       minimum NMOS switch bypasses the resistor and precharges the output gates after
       every enable, at power-up and on wake.
     - mirror_emi bench (rows mirror_ripple and mirror_dc_shift), mirror_loop
       (mirror_stability), startup (bias_startup) and wake (wake_time). core_emi on the
       drawn core (core_mirror_dc_shift)
     - met: ripple 0.080 to 0.215%, DC shift 3.2 to 3.7 nA, phase margin 98.8 to 99.2 deg, start-up 2.61 to 2.70 us, and 0.13 to 0.30 nA on the extracted core (the monitor's and the core's runs in the CI run at 34aca76)
   * - F8
     - moderate
     - With the rail at 0 V, vref fed about 27 uA into a calibration switch, because the
       drain junction of its PMOS, whose well sat on the rail, conducted.
     - The calibration switches on gp are NMOS alone. Their gates swing to the rail,
       which lets them pass 1.2 V from a rail of 2.7 V.
     - trip bench, vref's load at 10 ns with the rail at 0 V (row vref_load_unpowered)
     - met: 0.083 to 0.087 uA at the three corners (CI run at 34aca76)
   * - F9
     - moderate
     - CI took about 38 minutes against the 30-minute aim.
     - The supply bench, whose runs had reached the 30-minute limit, takes under 4 minutes
       a run (F12). The whole-monitor benches ramp slowly only near the trips, hold their
       steps to 10 ns rather than 5 ns, and the mismatch samples of the 1 us release and
       the model's transistor run take short decks of their own (design notes, CI over two
       hours).
     - CI wall time in the README
     - missed: 4,910 s, about 82 minutes, on 8 cores (CI run at 5b1c57d, README), against 8,517 s in the CI run at 18999ae
   * - F10
     - moderate
     - The comparator and delay schematics were printed by scripts from device tables,
       and the schematic was not the source that a designer edits.
     - The scripts are gone, and the .sch files are the sources.
     - schematics test (each block netlists to a subcircuit, and the levels above connect
       every port)
     - met: the schematics test passes (pytest in the CI run at 34aca76)
   * - F11
     - moderate
     - The search left about one step of residual, always of one sign, and the divider's
       mismatch, which the calibration cannot see, set most of the threshold's spread
       (0.12% of ratio at 1 sigma). Together they left little margin on the ±15 mV
       stretch row.
     - Each divider unit is two strings of two rhigh pieces (w=2.72u l=458u). A
       600-sample Monte Carlo of the divider alone gives a ratio spread of 0.041%
       against 0.117% for the old units. Three fixed units on o1 during calibration and
       DAC units of 8 um2 centre the residual. After three attempts trim_residual is still
       missed, with one sample at +1.05 step in the best of them. The model later traced
       the spread to a dead band of 2.5 to 4.5 mV in which each decision of the search
       keeps the level of the one before it, because eq resets the first stage only.
     - trip bench, residual from vfall and the divider ratio in steps measured at codes 16
       and 17, over the samples at every corner (row trim_residual). The divider's Monte
       Carlo in the design notes
     - missed: -2.08 to +4.14 steps over the 29 samples that finished on the extracted core, 17 outside 0.75, and -0.44 in the stand-in of slow_cold sample 6. Threshold 2.9936 to 3.0103 V (CI run at 34aca76). The model bench, in the same run, fits the dead band at 2.52 to 4.46 mV over the corners
   * - F12
     - moderate
     - The supply bench never finished. Its runs reached signoff's 30-minute limit, while
       the pending list said they stopped in the first microsecond.
     - The supplies are ideal at the pins, the clock is an explicit PWL at 10 MHz over the
       enabled and disabled windows and 1 MHz elsewhere, and a PWL with a corner every 5 ns paces the
       power-up and the enable edge. The reference mirror's supply ramps with the rail, and
       the step is held to 5 ns. ctrl stays on the kit's cells. The disabled window opens
       22 us after en falls, once the divider's string has floated up to the rail.
     - supply bench at 2.7, 3.3 and 3.6 V (rows supply_enabled and supply_disabled)
     - met: the three runs went to their end in about 10 minutes each, and the rows are met (CI run at 34aca76). The stops at node pd were Newton runaways across supply_ok's release and the enable edge, with pd merely the first unconverged node (design notes)
   * - F13
     - serious
     - ``make typical`` failed on a fresh clone. It ran the trip bench with its mismatch
       samples, some runs stopped, and make ended before the release bench without a
       release time.
     - ``make typical`` runs the trip, release, wake, assert, emi and function benches once
       each at typical without mismatch samples (``--samples 0``), side by side. It prints
       every log and then returns their combined status.
     - ``make typical`` on a fresh clone (exit 0 with the figures printed, wall time in the
       design notes)
     - met: ``make typical`` on a fresh clone of commit ef9e983 with an empty HOME exited
       0 in 483 s and printed the six benches' figures, every row with a limit met at typical (design
       notes)

Review of the drawn monitor
---------------------------

The monitor with its core drawn and extracted was reviewed at commit 8dc8a4a. Its findings
G1 to G14 stand here in short; the Review of the drawn monitor gives the runs behind each.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 18 12

   * - id
     - severity
     - failing case
     - fix
     - test or run
     - status
   * - G1
     - serious
     - The search does not trim: most runs end on code 16, and the trimmed threshold's spread over the samples is no narrower than the untrimmed one. The second stage's output is not reset during eq, so a decision keeps the level of the one before it over a band of 1 to 2.5 steps.
     - None made yet.
     - trip bench over the mismatch samples (trim_residual)
     - open: trim_residual missed (pending list)
   * - G2
     - serious
     - The comparator bench equalises for 500 ns where ctrl gives one clock (100 ns), so its row passed a comparator that cannot decide within a search step.
     - None made yet.
     - comparator bench driven with ctrl's timing
     - open: the bench is unchanged
   * - G3
     - serious
     - After a brown-out with en high the mirror's output filter is re-armed only by en, so the bias returns slowly and the release comes late.
     - None made yet.
     - a bench of dips to 1.0 and 1.5 V with en high
     - open: no such bench yet
   * - G4
     - serious
     - A dip of the core supply with the rail up can corrupt ctrl's state without a reset, because dvdd_alive falls only at 0.34 to 0.66 V; a detector biased from the rail looks within reach.
     - None made yet.
     - a bench of core-supply dips with the rail at 3.3 V
     - open: dvdd_alive_low_rail stays on the pending list
   * - G5
     - moderate
     - ctrl clocks at 10 MHz while it waits, about 10 uA of the enabled current at 2.7 V.
     - None made yet.
     - supply_enabled at 2.7 V against 3.3 V
     - open
   * - G6
     - moderate
     - The mirror's stability row sees only the open state of its bypass.
     - None made yet.
     - mirror_stability in both states of the bypass
     - open
   * - G7
     - moderate
     - The drawn core's matching is weaker than its notes say: the first stage spreads over three rows, the trim DAC is not common-centroid, and a size change can split a matched group without an error.
     - None made yet.
     - the kit's DRC and LVS, the core's row, and a placement note
     - open
   * - G8
     - moderate
     - The project's LU.b check counts a p+ active with no contact as a tie, and its cases miss the 20 um boundary.
     - None made yet.
     - tests of the rule script
     - open
   * - G9
     - moderate
     - The datasheet misstates parts of the product (the trim, the residual's sign, rst_n in sleep, the meaning of typ, sample counts) and lacks what an integrator needs.
     - None made yet beyond the conditions named under L2.
     - datasheet regenerated from one named run
     - open
   * - G10
     - moderate
     - Three EMI figures are drift or resolution rather than injection, and are quoted without their stimulus-off readings.
     - None made yet.
     - each EMI figure with its stimulus-off reading
     - open
   * - G11
     - minor
     - The tool row of trip slow_cold sample 6 was asserted, not traced to its event and device.
     - None made to trace it. The whole-monitor benches now hold steps to 10 ns (F9).
     - that run in the CI run, and the row's reason
     - open: that run went to its end at 10 ns steps in the CI run at 5b1c57d (2.9991 V), and trip typical sample 3 stopped there instead; neither stop is traced to a device
   * - G12
     - minor
     - The delay and mirror_emi benches drive their blocks with ideal parts in place of their neighbours.
     - None made yet.
     - the rows of those benches
     - open
   * - G13
     - serious
     - A comparator pulse near 2.3 V during power-up can start a search far below the threshold.
     - None made yet.
     - a power-up to 2.7 V held 20 us at every corner
     - open
   * - G14
     - moderate
     - The mirror's DC shift is quoted in nA, which hides that relative to its output the filtered mirror shifts far more than a plain mirror.
     - None made yet.
     - datasheet and README rows; the mirror_emi bench
     - open

Later findings
--------------

Faults found in runs after the reviews above.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 18 12

   * - id
     - severity
     - failing case
     - fix
     - test or run
     - status
   * - L1
     - serious
     - Wakes after 0.3 or 1 us of sleep reset the core at 3.3 V.
     - WAKE waits for comp_ok, at most 2.0 us.
     - wake bench, sleeps of 0.3 and 1 us
     - met at every corner (CI run at 5b1c57d)
   * - L2
     - minor
     - The datasheet's release, assertion and hysteresis rows named no ramp or step.
     - Each row, or the sentence beside it, names its condition.
     - datasheet
     - done
