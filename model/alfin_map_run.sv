`timescale 1ns / 1ps
`default_nettype none

// Drives the map model with the logic's switch sequence at 2 MHz. It writes the model's loop
// map at the points of +points= (x and the level that the tracking hold starts from) to
// +curve=, then wakes the map, presets it for four clocks and writes +iterations= decisions to
// +bits=, 64 a line.
module alfin_map_run;

    logic wake = 1'b0;
    logic preset = 1'b0;
    logic clk = 1'b1;
    logic source_b = 1'b0;
    logic running = 1'b0;
    wire q;

    // roles swap on the falling edge, hold A first
    wire sel_a = running && !source_b;
    wire sel_b = running && source_b;
    wire trk_a = running && source_b;
    wire trk_b = running && !source_b;
    wire lclk = wake && !clk;

    alfin_map map (
        .wake(wake), .preset(preset), .trk_a(trk_a), .trk_b(trk_b), .sel_a(sel_a),
        .sel_b(sel_b), .lclk(lclk), .q(q)
    );

    always #250 clk = !clk;

    always @(negedge clk)
        if (running)
            source_b <= !source_b;

    string points_path, curve_path, bits_path;
    integer iterations;
    integer points, curve, bits;
    integer status;
    integer count;
    real x, level;

    initial begin
        if (!$value$plusargs("points=%s", points_path) || !$value$plusargs("curve=%s", curve_path)
                || !$value$plusargs("bits=%s", bits_path)
                || !$value$plusargs("iterations=%d", iterations)) begin
            $display("alfin_map_run: error: +points=, +curve=, +bits= and +iterations= are needed");
            $finish(1);
        end

        // loop map at the given points
        #1;
        points = $fopen(points_path, "r");
        curve = $fopen(curve_path, "w");
        if (points == 0 || curve == 0) begin
            $display("alfin_map_run: error: cannot open %s or %s", points_path, curve_path);
            $finish(1);
        end
        $fdisplay(curve, "x x_next");
        count = 0;
        while (!$feof(points)) begin
            status = $fscanf(points, "%f %f\n", x, level);
            if (status != 2) begin
                if (!$feof(points)) begin
                    $display("alfin_map_run: error: %s: unreadable line", points_path);
                    $finish(1);
                end
            end else begin
                $fdisplay(curve, "%.9e %.9e", x, map.one_step(x, level));
                count++;
            end
        end
        $fclose(points);
        $fclose(curve);
        if (count == 0) begin
            $display("alfin_map_run: error: %s: no points", points_path);
            $finish(1);
        end

        // wake and settle as the logic does
        bits = $fopen(bits_path, "w");
        if (bits == 0) begin
            $display("alfin_map_run: error: cannot open %s", bits_path);
            $finish(1);
        end
        @(posedge clk);
        wake = 1'b1;
        @(negedge clk);
        preset <= 1'b1;
        repeat (4) @(negedge clk);
        preset <= 1'b0;
        running <= 1'b1;

        // one decision a clock, sampled on the falling edge and read on the rising edge as the
        // logic reads it, from the end of hold B's first track
        @(negedge clk);
        count = 0;
        while (count < iterations) begin
            @(posedge clk);
            $fwrite(bits, "%b", q);
            count++;
            if (count % 64 == 0 || count == iterations)
                $fwrite(bits, "\n");
        end
        $fclose(bits);
        $finish;
    end

endmodule

`default_nettype wire
