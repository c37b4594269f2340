`timescale 1ns / 1ps
`default_nettype none

// counts the health test's failures on the map model over +decisions= tested decisions,
// dropping enable for a clock after each failure
module alfin_false_alarms;

    localparam real PERIOD = 500.0;
    localparam int WINDOW = 64;

    logic clk = 1'b0;
    logic enable = 1'b0;

    wire q;
    wire wake;
    wire trk_a;
    wire trk_b;
    wire sel_a;
    wire sel_b;
    wire lift_a;
    wire lift_b;
    wire preset;
    wire lclk;
    wire bit_out;
    wire ready;
    wire fail;

    alfin_logic dut (
        .clk    (clk),
        .enable (enable),
        .q      (q),
        .wake   (wake),
        .trk_a  (trk_a),
        .trk_b  (trk_b),
        .sel_a  (sel_a),
        .sel_b  (sel_b),
        .lift_a (lift_a),
        .lift_b (lift_b),
        .preset (preset),
        .lclk   (lclk),
        .\bit   (bit_out),
        .ready  (ready),
        .fail   (fail)
    );

    alfin_map map (
        .wake(wake), .preset(preset), .trk_a(trk_a), .trk_b(trk_b), .sel_a(sel_a),
        .sel_b(sel_b), .lclk(lclk), .q(q)
    );

    always #(PERIOD / 2) clk = !clk;

    int limit;
    int decisions = 0;
    int decisions_online = 0;
    int wakes = 0;
    int startup_fails = 0;
    int online_fails = 0;
    int repeat_fails = 0;
    int proportion_fails = 0;
    int lag_fails [1:8];
    int unknown = 0;
    logic was_ready;
    string tests;

    initial begin
        if (!$value$plusargs("decisions=%d", limit) || limit <= 0) begin
            $display("alfin_false_alarms: error: +decisions= must give a positive count");
            $finish;
        end
        for (int lag = 1; lag <= 8; lag++)
            lag_fails[lag] = 0;
        repeat (2) @(negedge clk);

        while (decisions < limit) begin
            enable = 1'b1;
            wakes++;
            was_ready = 1'b0;

            // take and the verdict hold between the rising edges, so they are read on the
            // falling edge before the rising edge that uses them
            while (decisions < limit && fail !== 1'b1) begin
                @(negedge clk);
                if (^{ready, fail, bit_out} === 1'bx)
                    unknown++;
                if (dut.fault === 1'b1) begin
                    repeat_fails += dut.repeat_hit;
                    proportion_fails += dut.proportion_hit;
                    tests = "";
                    if (dut.repeat_hit)
                        tests = {tests, " repetition count"};
                    if (dut.proportion_hit)
                        tests = {tests, " adaptive proportion"};
                    for (int lag = 1; lag <= 8; lag++)
                        if (dut.lag_hit[lag]) begin
                            lag_fails[lag]++;
                            tests = {tests, $sformatf(" lag %0d", lag)};
                        end
                    $display("fail at decision %0d, wake %0d:%s", decisions + 1, wakes, tests);
                end
                if (dut.take === 1'b1) begin
                    decisions++;
                    if (ready === 1'b1)
                        decisions_online++;
                end
                if (ready === 1'b1)
                    was_ready = 1'b1;
            end

            if (fail === 1'b1) begin
                if (was_ready)
                    online_fails++;
                else
                    startup_fails++;
            end
            enable = 1'b0;
            @(negedge clk);
        end

        $display("decisions = %0d", decisions);
        $display("wakes = %0d", wakes);
        $display("startup_fails = %0d", startup_fails);
        $display("online_fails = %0d", online_fails);
        $display("online_windows = %0d", decisions_online / WINDOW);
        $display("repeat_fails = %0d", repeat_fails);
        $display("proportion_fails = %0d", proportion_fails);
        for (int lag = 1; lag <= 8; lag++)
            $display("lag_%0d_fails = %0d", lag, lag_fails[lag]);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule

`default_nettype wire
