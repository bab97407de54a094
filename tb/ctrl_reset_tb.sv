`timescale 1ns / 1ps

module ctrl_reset_tb;

    localparam integer CLOCKS = 5;
    localparam integer RANDOM_SETS = 24;

    logic       clk = 1'b0;
    logic       en, trim_ovr, imon_en, comp_ok, bias_ok, done, por_n;
    logic [4:0] trim_in;
    wire        rst_n, ready, cal, eq, hyst_en, rel, start, en_a, imon_a;
    wire  [4:0] trim_out;

    integer failures = 0, checks = 0;
    integer seed = 5;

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

    task automatic expect_known(input string name, input logic [4:0] value, input string inputs);
        checks++;
        if ((^value) === 1'bx) begin
            failures++;
            $display("FAIL reset with %s: %s unknown", inputs, name);
        end
    endtask

    task automatic expect_low(input string name, input logic value, input string inputs);
        checks++;
        if (value !== 1'b0) begin
            failures++;
            $display("FAIL reset with %s: %s is %b, expected 0", inputs, name, value);
        end
    endtask

    task automatic apply(input logic [10:0] levels);
        {en, trim_ovr, imon_en, comp_ok, bias_ok, done, trim_in} = levels;
    endtask

    // hold one set of inputs for a few clocks, then read every output
    task automatic hold(input logic [10:0] levels);
        string inputs;
        apply(levels);
        inputs = $sformatf("en %b, trim_ovr %b, imon_en %b, comp_ok %b, bias_ok %b, done %b, trim_in %0d",
                           en, trim_ovr, imon_en, comp_ok, bias_ok, done, trim_in);
        repeat (CLOCKS) @(posedge clk);
        #25;

        expect_known("rst_n", rst_n, inputs);
        expect_known("ready", ready, inputs);
        expect_known("trim_out", trim_out, inputs);
        expect_known("cal", cal, inputs);
        expect_known("eq", eq, inputs);
        expect_known("hyst_en", hyst_en, inputs);
        expect_known("rel", rel, inputs);
        expect_known("start", start, inputs);
        expect_known("en_a", en_a, inputs);
        expect_known("imon_a", imon_a, inputs);

        expect_low("rst_n", rst_n, inputs);
        expect_low("ready", ready, inputs);
        expect_low("cal", cal, inputs);
        expect_low("en_a", en_a, inputs);
    endtask

    initial begin
        integer      i;
        logic [31:0] draw;

        // en low first, so that the clock stop is in force from the start
        apply({1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 5'd16});

        // por_n falls from unknown, so that the asynchronous resets see an edge
        #1 por_n = 1'b0;
        #12;
        hold({1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 5'd16});
        hold({1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 5'd16});
        hold({1'b1, 1'b1, 1'b1, 1'b1, 1'b1, 1'b1, 5'd21});
        hold({1'b0, 1'b1, 1'b1, 1'b0, 1'b1, 1'b0, 5'd3});

        for (i = 0; i < RANDOM_SETS; i++) begin
            draw = $random(seed);
            hold(draw[10:0]);
        end

        $display("ctrl_reset_tb failures %0d checks %0d", failures, checks);
        $finish;
    end

endmodule
