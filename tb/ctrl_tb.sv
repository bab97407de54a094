`timescale 1ns / 1ps

// poll each nanosecond, up to limit ns
`define AWAIT(condition, limit) \
    for (poll = 0; poll < (limit) && !(condition); poll++) #1;

module ctrl_tb;

    // rail and comparator, in volts at the rail
    localparam real VRAIL      = 3.3;
    localparam real VCORE      = 1.2;
    localparam real VFALL      = 3.0;
    localparam real HYST       = 0.05;
    localparam real STEP       = 0.003;
    localparam real AVDD_ALIVE = 1.0;
    localparam real DVDD_ALIVE = 0.8;
    localparam real BIAS_RAIL  = 1.5;

    // times in ns
    // Model delays end in a quarter nanosecond and stimulus in a half, so that
    // no model or stimulus event lands on a clock edge at 10 MHz.
    localparam real    BIAS_DELAY   = 500.25;
    localparam real    DETECT_EARLY = 3.25;
    localparam real    DETECT_RESET = 2000.0;
    localparam real    SEARCH_TIME  = 2500.0;
    localparam real    ASSERT_LIMIT = 20.0;
    localparam real    WAKE_LIMIT   = 3000.0;
    localparam integer LATENCY      = 3;

    logic       clk = 1'b0;
    logic       en, trim_ovr, imon_en;
    logic [4:0] trim_in;
    logic       comp_ok = 1'b0, bias_ok = 1'b0, done = 1'b0, por_n;
    wire        rst_n, ready, cal, eq, hyst_en, rel, start, en_a, imon_a;
    wire  [4:0] trim_out;

    real  avdd = 0.0, dvdd = 0.0;
    real  offset = 0.0;
    real  resolve = 150.25;
    real  track = 150.25;
    real  release_delay = 3200.25;
    real  bias_delay = BIAS_DELAY;
    logic above = 1'b0;

    string  test = "start";
    integer failures = 0, checks = 0;
    integer seed = 17;
    integer poll;

    ctrl dut (
        .clk     (clk),
        .en      (en),
        .trim_ovr(trim_ovr),
        .trim_in (trim_in),
        .imon_en (imon_en),
        .comp_ok (comp_ok),
        .bias_ok (bias_ok),
        .done    (done),
        .por_n   (por_n),
        .rst_n   (rst_n),
        .ready   (ready),
        .trim_out(trim_out),
        .cal     (cal),
        .eq      (eq),
        .hyst_en (hyst_en),
        .rel     (rel),
        .start   (start),
        .en_a    (en_a),
        .imon_a  (imon_a)
    );

    always #50 clk = ~clk;

    // results
    task automatic fail(input string message);
        failures++;
        $display("FAIL %s at %t: %s", test, $realtime, message);
    endtask

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) fail(message);
    endtask

    // supplies
    always @(avdd or dvdd) por_n = avdd > AVDD_ALIVE && dvdd > DVDD_ALIVE;

    // bias
    // The bias comes up bias_delay after power. Its detector recovers slowly
    // from power-down, so after an off time shorter than DETECT_RESET it
    // reports bias almost at once.
    wire     bias_power = en_a === 1'b1 && avdd > BIAS_RAIL;
    logic    bias_live = 1'b0;
    realtime bias_off_at = -1.0e9;

    always @(posedge bias_power) begin : bias_start
        if ($realtime - bias_off_at < DETECT_RESET) begin
            #(DETECT_EARLY) bias_ok = 1'b1;
            #(bias_delay - DETECT_EARLY) bias_live = 1'b1;
        end else begin
            #(bias_delay);
            bias_live = 1'b1;
            bias_ok = 1'b1;
        end
    end

    always @(negedge bias_power) begin
        disable bias_start;
        bias_ok = 1'b0;
        bias_live = 1'b0;
        bias_off_at = $realtime;
    end

    // comparator
    // offset is in trim steps, and code 16 adds no correction
    function automatic real residual(input logic [4:0] code);
        return offset - (real'(code) - 16.0);
    endfunction

    function automatic bit code_fits(input logic [4:0] code);
        return (^code) !== 1'bx && residual(code) <= 1.0 && residual(code) >= -1.0;
    endfunction

    function automatic real fall_trip();
        return VFALL - residual(trim_out) * STEP;
    endfunction

    function automatic real rise_trip();
        return fall_trip() + HYST;
    endfunction

    // A search decision starts from equalised outputs 1 mV apart and takes
    // resolve, while the rail is read at a large overdrive and takes track.
    // While eq is high the last decision holds.
    task automatic decide;
        real trip;
        if (bias_live !== 1'b1) begin
            above = 1'b0;
        end else if (cal === 1'b1 && eq !== 1'b1) begin
            above = residual(trim_out) > 0.0;
        end else if (cal !== 1'b1) begin
            trip = fall_trip();
            if (hyst_en === 1'b1 && (!above || rel !== 1'b1)) trip = trip + HYST;
            above = avdd > trip;
        end
        if (cal === 1'b1) comp_ok <= #(resolve) above;
        else              comp_ok <= #(track) above;
    endtask

    // settle the outputs of a clock edge before reading them
    always @(avdd or trim_out or cal or eq or hyst_en or rel or bias_live or offset) begin
        #0.01;
        decide();
    end

    // release delay
    wire delay_power = start === 1'b1 && avdd > BIAS_RAIL;

    always @(posedge delay_power) begin : delay_ramp
        #(release_delay) done = 1'b1;
    end

    always @(negedge delay_power) begin
        disable delay_ramp;
        done = 1'b0;
    end

    // event records
    realtime cal_rise_at = 0, cal_fall_at = 0, ready_rise_at = 0;
    realtime rst_rise_at = 0, rst_fall_at = 0, por_rise_at = 0;
    integer  cal_rises = 0, eq_rises = 0, ready_rises = 0, ready_falls = 0;
    integer  rst_rises = 0, rst_falls = 0, gated_edges = 0;
    logic    hyst_at_power = 1'b0;

    always @(posedge cal) begin
        cal_rises++;
        cal_rise_at = $realtime;
    end

    always @(negedge cal) cal_fall_at = $realtime;
    always @(posedge eq) eq_rises++;

    always @(posedge ready) begin
        ready_rises++;
        ready_rise_at = $realtime;
    end

    always @(negedge ready) ready_falls++;

    always @(posedge rst_n) begin
        rst_rises++;
        rst_rise_at = $realtime;
    end

    always @(negedge rst_n) begin
        rst_falls++;
        rst_fall_at = $realtime;
    end

    always @(posedge por_n) por_rise_at = $realtime;
    always @(posedge en_a) hyst_at_power = hyst_en;
    always @(posedge dut.gclk) gated_edges++;

    // monitors
    // rst_n must follow a falling comp_ok at once whenever ctrl reports ready
    always @(negedge comp_ok) begin : assert_watch
        realtime fell;
        logic    released;
        if (comp_ok === 1'b0 && ready === 1'b1 && por_n === 1'b1) begin
            fell = $realtime;
            released = rst_n;
            #(ASSERT_LIMIT);
            if (released !== 1'b0 && !(rst_n === 1'b0 && rst_fall_at >= fell))
                fail($sformatf("rst_n still high %0.0f ns after comp_ok fell", ASSERT_LIMIT));
        end
    end

    always @(posedge rst_n)
        if (rst_n === 1'b1 && !(comp_ok === 1'b1 && ready === 1'b1 && cal === 1'b0))
            fail($sformatf("rst_n released with comp_ok %b, ready %b, cal %b", comp_ok, ready, cal));

    // output monitors, each reporting once for each stretch that it lasts
    integer alive = 0;
    logic   unknown_seen = 1'b0, search_released_seen = 1'b0;
    logic   search_hyst_seen = 1'b0, override_seen = 1'b0, stale_seen = 1'b0;

    task automatic watch(input logic bad, input logic seen, output logic seen_next, input string message);
        if (bad && !seen) fail(message);
        seen_next = bad;
    endtask

    always @(negedge clk) begin
        alive = por_n === 1'b1 ? alive + 1 : 0;

        if (alive > LATENCY) begin
            watch((^{rst_n, ready, trim_out, cal, eq, hyst_en, rel, start, en_a, imon_a}) === 1'bx,
                  unknown_seen, unknown_seen, "unknown output with por_n high");
            watch(cal === 1'b1 && rst_n !== 1'b0, search_released_seen, search_released_seen,
                  "search running with rst_n released");
            watch(cal === 1'b1 && hyst_en !== 1'b0, search_hyst_seen, search_hyst_seen,
                  "hyst_en high during the search");

            // ready must fall with a dropped override at once, as trim_out does
            watch(ready === 1'b1 && trim_ovr === 1'b0 && !code_fits(trim_out), stale_seen, stale_seen,
                  $sformatf("ready high with code %0d, uncalibrated for an offset of %0.2f steps", trim_out, offset));
        end

        watch(trim_ovr === 1'b1 && trim_out !== trim_in, override_seen, override_seen,
              $sformatf("trim_out %0d with trim_ovr high and trim_in %0d", trim_out, trim_in));
    end

    // stimulus helpers
    task automatic off_edge;
        @(negedge clk);
        #12.5;
    endtask

    task automatic ramp_supplies(input real rail, input real core, input real duration);
        real    rail_from, core_from;
        integer steps, i;
        rail_from = avdd;
        core_from = dvdd;
        steps = $rtoi(duration);
        if (steps < 1) steps = 1;
        for (i = 1; i <= steps; i++) begin
            #1;
            avdd = rail_from + (rail - rail_from) * real'(i) / real'(steps);
            dvdd = core_from + (core - core_from) * real'(i) / real'(steps);
        end
    endtask

    task automatic ramp_rail(input real rail, input real duration);
        ramp_supplies(rail, dvdd, duration);
    endtask

    task automatic power_down;
        off_edge();
        ramp_supplies(0.0, 0.0, 200.0);
        #5000;
    endtask

    task automatic dip(input real depth, input real width);
        real rail;
        rail = avdd;
        avdd = depth;
        #(width);
        avdd = rail;
    endtask

    // shared checks
    task automatic check_search(input integer searches, input integer equalisations);
        real length;
        integer lowest, highest;
        lowest = $rtoi($ceil(offset + 15.0));
        highest = $rtoi($floor(offset + 17.0));
        if (lowest < 0) lowest = 0;
        if (highest > 31) highest = 31;
        check(cal_rises == searches + 1, $sformatf("%0d searches, expected one", cal_rises - searches));
        check(cal === 1'b0, "cal still high after the search");
        length = cal_fall_at - cal_rise_at;
        check(length > SEARCH_TIME - 1.0 && length < SEARCH_TIME + 1.0,
              $sformatf("search took %0.1f ns", length));
        check(eq_rises == equalisations + 5, $sformatf("%0d eq pulses, expected 5", eq_rises - equalisations));
        check(code_fits(trim_out), $sformatf("code %0d for an offset of %0.2f steps, expected %0d to %0d",
                                             trim_out, offset, lowest, highest));
        check(ready === 1'b1 && ready_rise_at >= cal_fall_at && ready_rise_at - cal_fall_at < 101.0,
              "ready did not rise as the search ended");
    endtask

    task automatic check_release(input real crossing);
        real after;
        after = rst_rise_at - crossing;
        check(rst_n === 1'b1, "rst_n not released");
        if (rst_n === 1'b1)
            check(after >= 3000.0 && after <= 8000.0,
                  $sformatf("rst_n released %0.2f us after the rail crossed", after / 1000.0));
    endtask

    // power-up from nothing through the search to the release
    // With core_first the rail ramps alone, otherwise both supplies ramp together.
    task automatic power_up(input real offset_steps, input real ramp, input bit core_first,
                            input real delay, input real settle);
        integer searches, equalisations, releases;
        real    began;
        string  order;
        order = "with dvdd";
        if (core_first) order = "after dvdd";
        test = $sformatf("power-up with offset %0.2f, %0.0f us ramp %s, %0.0f ns delay, %0.0f ns resolve",
                         offset_steps, ramp / 1000.0, order, delay, settle);
        release_delay = delay;
        resolve = settle;
        power_down();
        offset = offset_steps;
        searches = cal_rises;
        equalisations = eq_rises;
        releases = rst_rises;

        if (core_first) ramp_supplies(0.0, VCORE, 1000.0);
        off_edge();
        began = $realtime;
        ramp_supplies(VRAIL, VCORE, ramp);
        `AWAIT(rst_rises > releases, 20000.0)

        check_search(searches, equalisations);
        check_release(began + ramp * rise_trip() / VRAIL);
        check(rst_rises == releases + 1, "rst_n released more than once");
    endtask

    task automatic slow_ramp(input real offset_steps);
        integer searches, equalisations, releases;
        real    began;
        test = $sformatf("5 mV/us ramp with offset %0.2f", offset_steps);
        release_delay = 3500.25;
        resolve = 150.25;
        power_down();
        offset = offset_steps;
        searches = cal_rises;
        equalisations = eq_rises;
        releases = rst_rises;

        off_edge();
        ramp_supplies(2.9, VCORE, 10000.0);
        began = $realtime;
        ramp_rail(3.1, 40000.0);
        ramp_rail(VRAIL, 1000.0);
        `AWAIT(rst_rises > releases, 20000.0)

        check_search(searches, equalisations);
        check_release(began + 40000.0 * (rise_trip() - 2.9) / 0.2);
    endtask

    // brown-outs
    task automatic brown_out;
        integer     searches, equalisations, drops, releases, ready_drops;
        logic [4:0] code;
        real        began;
        power_up(4.3, 10000.0, 1'b1, 3200.25, 150.25);
        test = "brown-out to 2.0 V for 1 us";
        code = trim_out;
        searches = cal_rises;
        drops = rst_falls;
        releases = rst_rises;
        ready_drops = ready_falls;

        #2000;
        off_edge();
        ramp_rail(2.0, 10.0);
        #1000;
        check(rst_falls == drops + 1 && rst_n === 1'b0, "rst_n not asserted during the brown-out");
        check(hyst_en === 1'b1, "hysteresis dropped during the brown-out");
        began = $realtime;
        ramp_rail(VRAIL, 10.0);
        `AWAIT(rst_rises > releases, 12000.0)

        check_release(began + 10.0 * (rise_trip() - 2.0) / (VRAIL - 2.0));
        check(trim_out == code, $sformatf("code %0d after the brown-out, %0d before", trim_out, code));
        check(cal_rises == searches, "search ran after a brown-out with the supplies alive");
        check(ready === 1'b1 && ready_falls == ready_drops, "ready fell during the brown-out");

        test = "brown-out to 0.5 V for 5 us";
        searches = cal_rises;
        equalisations = eq_rises;
        releases = rst_rises;
        drops = rst_falls;
        #2000;
        off_edge();
        ramp_rail(0.5, 10.0);
        #5000;
        check(rst_falls == drops + 1 && rst_n === 1'b0, "rst_n not asserted with the rail below power-on");
        check(trim_out === 5'd0, $sformatf("code %0d kept through a power-on reset", trim_out));
        began = $realtime;
        ramp_rail(VRAIL, 10000.0);
        `AWAIT(rst_rises > releases, 20000.0)

        check_search(searches, equalisations);
        check_release(began + 10000.0 * (rise_trip() - 0.5) / (VRAIL - 0.5));
    endtask

    // dips shorter than a clock period, at several phases of the clock
    task automatic short_dips;
        real        widths[5];
        real        phases[4];
        integer     w, p, searches, drops, releases;
        logic [4:0] code;
        real        ended;
        widths[0] = 2.5;
        widths[1] = 10.0;
        widths[2] = 35.0;
        widths[3] = 60.0;
        widths[4] = 95.0;
        phases[0] = 0.5;
        phases[1] = 24.5;
        phases[2] = 49.5;
        phases[3] = 76.5;

        power_up(-7.6, 10000.0, 1'b1, 3200.25, 150.25);
        code = trim_out;
        searches = cal_rises;

        for (w = 0; w < 5; w++)
            for (p = 0; p < 4; p++) begin
                test = $sformatf("%0.1f ns dip to 2.5 V, %0.1f ns after a clock edge", widths[w], phases[p]);
                `AWAIT(rst_n === 1'b1, 12000.0)
                #2000;
                drops = rst_falls;
                releases = rst_rises;

                @(posedge clk);
                #(phases[p]);
                dip(2.5, widths[w]);
                ended = $realtime;
                #(resolve + 500.0);
                check(rst_falls == drops + 1, "rst_n did not fall");
                check(rst_n === 1'b0, "rst_n high again right after the dip");
                `AWAIT(rst_rises > releases, 12000.0)

                check_release(ended);
                check(trim_out == code, $sformatf("code %0d after the dip, %0d before", trim_out, code));
            end

        test = "short dips";
        check(cal_rises == searches, "search ran after a dip");
    endtask

    // a sleep too short for the bias detector to recover, rail at 3.3 V
    task automatic short_sleep(input real length, input integer searches, input logic [4:0] code);
        integer drops, readies;
        real    woke;
        drops = rst_falls;
        readies = ready_rises;
        off_edge();
        en = 1'b0;
        #(length);
        en = 1'b1;
        woke = $realtime;
        `AWAIT(ready_rises > readies, 5000.0)
        check(ready === 1'b1 && ready_rise_at - woke <= WAKE_LIMIT,
              $sformatf("ready %0.2f us after a %0.1f us sleep", (ready_rise_at - woke) / 1000.0, length / 1000.0));
        #5000;
        check(rst_falls == drops && rst_n === 1'b1,
              $sformatf("rst_n fell in a %0.1f us sleep or its wake", length / 1000.0));
        check(cal_rises == searches, "search ran on wake");
        check(trim_out == code, $sformatf("code %0d after wake, %0d before", trim_out, code));
    endtask

    // sleep and wake
    task automatic sleep_and_wake;
        integer     searches, drops, releases, edges;
        logic [4:0] code;
        real        woke, began;
        power_up(5.2, 10000.0, 1'b1, 3200.25, 150.25);
        code = trim_out;

        test = "running";
        off_edge();
        imon_en = 1'b1;
        #500;
        check(imon_a === 1'b1, "imon_a low with imon_en high while running");
        #2000;
        edges = gated_edges;
        #5000;
        check(gated_edges == edges, $sformatf("%0d clock edges in RUN with nothing changing", gated_edges - edges));

        test = "sleep and wake at 3.3 V";
        searches = cal_rises;
        drops = rst_falls;
        off_edge();
        en = 1'b0;
        `AWAIT(en_a === 1'b0, 1000.0)
        check(en_a === 1'b0, "en_a still high 1 us after en fell");
        check(ready === 1'b0, "ready high in sleep");
        check(imon_a === 1'b0, "imon_a high in sleep");
        #1000;
        edges = gated_edges;
        #20000;
        check(gated_edges == edges, $sformatf("%0d clock edges in sleep", gated_edges - edges));

        off_edge();
        en = 1'b1;
        woke = $realtime;
        `AWAIT(ready === 1'b1, 5000.0)
        check(ready === 1'b1 && ready_rise_at - woke <= WAKE_LIMIT,
              $sformatf("ready %0.2f us after en rose", (ready_rise_at - woke) / 1000.0));
        check(hyst_at_power === 1'b0, "hyst_en high as the analog powered up");
        #2000;
        check(cal_rises == searches, "search ran on wake");
        check(trim_out == code, $sformatf("code %0d after wake, %0d before", trim_out, code));
        check(rst_falls == drops && rst_n === 1'b1, "rst_n fell in sleep or wake");

        // comp_ok 0.8 us after en_a, as at fast_hot
        test = "sleeps of 0.3 and 1 us at 3.3 V";
        bias_delay = 650.25;
        short_sleep(300.0, searches, code);
        short_sleep(1000.0, searches, code);
        bias_delay = BIAS_DELAY;

        test = "dip after wake";
        releases = rst_rises;
        off_edge();
        dip(2.5, 30.0);
        #(resolve + 100.0);
        check(rst_falls == drops + 1 && rst_n === 1'b0, "rst_n did not fall for a dip once awake");
        `AWAIT(rst_rises > releases, 12000.0)
        check(rst_n === 1'b1, "rst_n not released after the dip");

        test = "sleep and wake 20 mV above vfall";
        off_edge();
        ramp_rail(fall_trip() + 0.02, 2000.0);
        #2000;
        drops = rst_falls;
        off_edge();
        en = 1'b0;
        #10000;
        off_edge();
        en = 1'b1;
        woke = $realtime;
        `AWAIT(ready === 1'b1, 5000.0)
        check(ready === 1'b1 && ready_rise_at - woke <= WAKE_LIMIT,
              $sformatf("ready %0.2f us after en rose", (ready_rise_at - woke) / 1000.0));
        #5000;
        check(rst_falls == drops && rst_n === 1'b1, "rst_n fell in sleep or wake");
        check(cal_rises == searches, "search ran on wake");
        off_edge();
        ramp_rail(VRAIL, 2000.0);

        test = "rail fell to 2.8 V in sleep";
        #2000;
        drops = rst_falls;
        releases = rst_rises;
        off_edge();
        en = 1'b0;
        #2000;
        ramp_rail(2.8, 1000.0);
        #5000;
        check(rst_falls == drops && rst_n === 1'b1, "rst_n not held in sleep");
        off_edge();
        en = 1'b1;
        woke = $realtime;
        `AWAIT(rst_n === 1'b0, 5000.0)
        check(rst_n === 1'b0 && rst_fall_at - woke <= WAKE_LIMIT,
              "rst_n not asserted within 3 us of waking on a low rail");
        check(rst_fall_at <= ready_rise_at + ASSERT_LIMIT || ready === 1'b0,
              "ready rose ahead of rst_n on a low rail");
        #1000;
        off_edge();
        began = $realtime;
        ramp_rail(VRAIL, 1000.0);
        `AWAIT(rst_rises > releases, 12000.0)
        check_release(began + 1000.0 * (rise_trip() - 2.8) / (VRAIL - 2.8));
        check(cal_rises == searches, "search ran on wake");
        check(trim_out == code, $sformatf("code %0d after wake, %0d before", trim_out, code));

        off_edge();
        imon_en = 1'b0;
    endtask

    // en falling during the search, after a number of clocks
    task automatic cut_search(input real offset_steps, input integer clocks);
        integer searches, equalisations, releases, readies;
        test = $sformatf("en low %0d clocks into the search, offset %0.2f", clocks, offset_steps);
        release_delay = 3200.25;
        resolve = 150.25;
        power_down();
        offset = offset_steps;
        readies = ready_rises;
        releases = rst_rises;

        off_edge();
        ramp_supplies(VRAIL, VCORE, 1000.0);
        `AWAIT(cal === 1'b1, 5000.0)
        check(cal === 1'b1, "no search started");
        repeat (clocks) @(posedge clk);
        off_edge();
        en = 1'b0;
        `AWAIT(cal === 1'b0, 1000.0)
        #1000;
        check(cal === 1'b0, "cal still high 1 us after en fell");
        check(trim_out === 5'd0, $sformatf("code %0d kept from a cut search", trim_out));
        check(ready_rises == readies && ready === 1'b0, "ready rose during a cut search");
        check(rst_rises == releases && rst_n === 1'b0, "rst_n released during a cut search");

        #5000;
        searches = cal_rises;
        equalisations = eq_rises;
        off_edge();
        en = 1'b1;
        `AWAIT(rst_rises > releases, 15000.0)
        check_search(searches, equalisations);
        check(rst_n === 1'b1, "rst_n not released after the repeated search");
    endtask

    // bias_ok lost during the search with the supplies still alive
    task automatic bias_lost;
        integer searches, equalisations, releases, readies;
        real    began;
        test = "rail at 1.2 V during the search";
        power_down();
        offset = -3.7;
        readies = ready_rises;
        releases = rst_rises;

        off_edge();
        ramp_supplies(VRAIL, VCORE, 1000.0);
        `AWAIT(cal === 1'b1, 5000.0)
        repeat (8) @(posedge clk);
        off_edge();
        ramp_rail(1.2, 50.0);
        #1000;
        check(por_n === 1'b1 && bias_ok === 1'b0, "bench did not drop bias_ok alone");
        check(cal === 1'b0, "cal still high without bias");
        check(trim_out === 5'd0, $sformatf("code %0d kept from a cut search", trim_out));
        check(ready_rises == readies, "ready rose during a cut search");

        searches = cal_rises;
        equalisations = eq_rises;
        off_edge();
        began = $realtime;
        ramp_rail(VRAIL, 1000.0);
        `AWAIT(rst_rises > releases, 15000.0)
        check_search(searches, equalisations);
        check(rst_n === 1'b1, "rst_n not released after the repeated search");
    endtask

    // en low through power-up
    task automatic enable_late;
        integer searches, equalisations, releases;
        test = "en raised after power-up";
        off_edge();
        en = 1'b0;
        power_down();
        offset = 10.8;
        searches = cal_rises;
        equalisations = eq_rises;
        releases = rst_rises;

        off_edge();
        ramp_supplies(VRAIL, VCORE, 10000.0);
        #10000;
        check(en_a === 1'b0 && cal_rises == searches, "analog powered or searched with en low");
        check(ready === 1'b0 && rst_n === 1'b0, "ready or rst_n high with en low from power-up");

        off_edge();
        en = 1'b1;
        `AWAIT(rst_rises > releases, 15000.0)
        check_search(searches, equalisations);
        check(rst_n === 1'b1, "rst_n not released");
    endtask

    // production-test override
    task automatic override;
        integer     searches, equalisations, releases, drops, ready_drops;
        logic [4:0] code;
        real        began, dropped;
        test = "trim_ovr high from power-up";
        release_delay = 3200.25;
        resolve = 150.25;
        off_edge();
        trim_ovr = 1'b1;
        trim_in = 5'd16;
        power_down();
        offset = 0.4;
        searches = cal_rises;
        releases = rst_rises;

        off_edge();
        began = $realtime;
        ramp_supplies(VRAIL, VCORE, 10000.0);
        `AWAIT(rst_rises > releases, 20000.0)
        check(cal_rises == searches, "search ran with trim_ovr high");
        check(ready === 1'b1, "ready low with trim_ovr high");
        check_release(began + 10000.0 * rise_trip() / VRAIL);
        off_edge();
        trim_in = 5'd21;
        #1000;
        check(trim_out === 5'd21, "trim_out did not follow trim_in");
        check(rst_n === 1'b1, "rst_n fell as trim_in changed");
        off_edge();
        trim_in = 5'd16;
        #2000;

        test = "trim_ovr dropped before any search";
        searches = cal_rises;
        equalisations = eq_rises;
        releases = rst_rises;
        off_edge();
        trim_ovr = 1'b0;
        dropped = $realtime;
        `AWAIT(rst_n === 1'b0, 1000.0)
        check(rst_n === 1'b0 && rst_fall_at - dropped <= 100.0 * (LATENCY + 1),
              "rst_n not asserted within four clocks of dropping trim_ovr");
        `AWAIT(rst_rises > releases, 15000.0)
        check_search(searches, equalisations);
        check(rst_n === 1'b1, "rst_n not released after the search");

        test = "trim_ovr raised and dropped after a search";
        code = trim_out;
        searches = cal_rises;
        drops = rst_falls;
        ready_drops = ready_falls;
        #2000;
        off_edge();
        trim_in = 5'd9;
        trim_ovr = 1'b1;
        #3000;
        check(trim_out === 5'd9, "trim_out did not take trim_in");
        off_edge();
        trim_ovr = 1'b0;
        #5000;
        check(trim_out == code, $sformatf("code %0d after the override, %0d before", trim_out, code));
        check(cal_rises == searches, "search ran after dropping the override");
        check(rst_falls == drops && rst_n === 1'b1, "rst_n fell around the override");
        check(ready_falls == ready_drops && ready === 1'b1, "ready fell around the override");
        off_edge();
        trim_in = 5'd16;
    endtask

    // the core supply arriving long after the rail
    task automatic dvdd_late;
        integer searches, equalisations, releases;
        test = "dvdd 20 us after avdd";
        release_delay = 3200.25;
        resolve = 150.25;
        power_down();
        offset = -10.2;
        searches = cal_rises;
        equalisations = eq_rises;
        releases = rst_rises;

        off_edge();
        ramp_supplies(VRAIL, 0.0, 10000.0);
        #20000;
        check(por_n === 1'b0, "por_n high without dvdd");
        check(rst_n === 1'b0 && ready === 1'b0 && en_a === 1'b0 && cal_rises == searches,
              "ctrl left reset without dvdd");

        ramp_supplies(VRAIL, VCORE, 5000.0);
        `AWAIT(rst_rises > releases, 20000.0)
        check_search(searches, equalisations);
        check(rst_n === 1'b1 && rst_rise_at - por_rise_at >= 3000.0 && rst_rise_at - por_rise_at <= 8000.0,
              $sformatf("rst_n released %0.2f us after por_n rose", (rst_rise_at - por_rise_at) / 1000.0));
    endtask

    initial begin
        integer i;
        real    draw;
        $timeformat(-6, 3, " us", 0);
        en = 1'b1;
        trim_ovr = 1'b0;
        trim_in = 5'd16;
        imon_en = 1'b0;
        #1 por_n = 1'b0;

        // search across the trim range
        for (i = 0; i < 16; i++) power_up(-15.7 + 2.07 * i, 10000.0, 1'b0, 3200.25, 150.25);
        power_up(-16.0, 10000.0, 1'b0, 3200.25, 150.25);
        power_up(15.99, 10000.0, 1'b1, 3200.25, 150.25);
        for (i = 0; i < 6; i++) begin
            draw = ($random(seed) & 32'h7fff_ffff) % 3200;
            power_up(-16.0 + draw / 100.0, 10000.0, i % 2, 3200.25, 150.25);
        end
        power_up(-9.35, 10000.0, 1'b1, 2800.25, 290.25);
        power_up(12.6, 10000.0, 1'b0, 2800.25, 290.25);

        // ramps through the trips, at the delay's limits
        power_up(2.2, 1000.0, 1'b1, 3800.25, 150.25);
        power_up(-13.1, 1000.0, 1'b1, 3800.25, 290.25);
        power_up(8.9, 1000.0, 1'b1, 2800.25, 150.25);
        slow_ramp(-15.7);
        slow_ramp(14.2);

        brown_out();
        short_dips();
        sleep_and_wake();
        cut_search(9.4, 3);
        cut_search(-11.3, 12);
        cut_search(6.7, 20);
        bias_lost();
        enable_late();
        override();
        dvdd_late();

        $display("ctrl_tb failures %0d checks %0d", failures, checks);
        $finish;
    end

    initial begin
        #20ms;
        $display("FAIL %s at %t: bench did not finish", test, $realtime);
        $fatal(1);
    end

endmodule
