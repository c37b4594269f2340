`timescale 1ns / 1ps
`default_nettype none

// The loop of the chaos core as a real-number map, one step a clock. Its coefficients come from
// the file named by +map_params=, written by tools/model.tcl from the DC sweep and the one-step
// transient of the core at one corner.
//
//   y_held = g(x) + r (y_start - g(x)) + e0         tracking hold settles from its old value
//   x'     = G y_held + a x + c + p (y_held - y_mid)^2 + k (y_end - y_start) + n
//
// g is the map cell's DC curve y(x), piecewise linear between knots. G is the stacked hold's
// gain, a the share of its old value that x keeps, c the lift with the pedestal's constant part,
// p the pedestal's curvature in y, k the coupling of y into x through M1's gate while the other
// hold tracks, r the residual of the first-order settling in one window, e0 the sampling
// pedestal on y and n the hold noise (sigma from .noise on the core, an estimate). The slicer
// decides y against vref plus its offset.
module alfin_map (
    input  wire  wake,
    input  wire  preset,
    input  wire  trk_a,
    input  wire  trk_b,
    input  wire  sel_a,
    input  wire  sel_b,
    input  wire  lclk,
    output logic q
);

    localparam int MAX_KNOTS = 64;

    real knot_x [0:MAX_KNOTS-1];
    real knot_y [0:MAX_KNOTS-1];
    int knots;
    real gain, share, lift, curvature, y_mid, coupling, residual, pedestal;
    real vstart, vref, noise_sigma, slicer_offset;
    integer seed;

    // state: each hold's held y, x and the value that the tracking hold started from
    real hold_a, hold_b, x, y, y_start;

    // cell curve
    function automatic real curve(input real v);
        int k;
        if (v <= knot_x[0])
            return knot_y[0];
        if (v >= knot_x[knots-1])
            return knot_y[knots-1];
        k = 1;
        while (knot_x[k] < v)
            k++;
        return knot_y[k-1] + (knot_y[k] - knot_y[k-1]) * (v - knot_x[k-1]) / (knot_x[k] - knot_x[k-1]);
    endfunction

    function automatic real stack(input real held, input real x_old);
        return gain * held + share * x_old + lift + curvature * (held - y_mid) ** 2;
    endfunction

    // the held y after one window of first-order settling from start, at the x that ends it
    function automatic real settle(input real x_end, input real start);
        return curve(x_end) + residual * (start - curve(x_end)) + pedestal;
    endfunction

    // one tracking window: y settles towards g(x) while x moves with it through the coupling,
    // solved by fixed-point iteration since k is a few percent; x ends at
    // x_begin + k (y_end - start)
    function automatic real track(input real x_begin, input real start);
        real y_end;
        y_end = start;
        repeat (4)
            y_end = settle(x_begin + coupling * (y_end - start), start);
        return y_end;
    endfunction

    // the loop map as the one-step transient measures it: x_start is held by the source, the
    // destination starts from level, and the next x is read at the end of the following window,
    // while the first hold tracks again from level
    function automatic real one_step(input real x_start, input real level);
        real y_held, x_stacked;
        y_held = settle(x_start, level);
        x_stacked = stack(y_held, x_start);
        return x_stacked + coupling * (track(x_stacked, level) - level);
    endfunction

    function automatic real hold_noise();
        if (noise_sigma <= 0.0)
            return 0.0;
        return 1e-6 * $dist_normal(seed, 0, $rtoi(noise_sigma * 1e6));
    endfunction

    // coefficients
    initial begin : read_params
        string path, text;
        logic [8*16-1:0] name;
        integer file, status;
        real value;
        knots = 0;
        seed = 1;
        slicer_offset = 0.0;
        if (!$value$plusargs("map_params=%s", path)) begin
            $display("alfin_map: error: no +map_params= file given");
            $finish(1);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("alfin_map: error: %s: cannot open", path);
            $finish(1);
        end
        while ($fgets(text, file)) begin
            status = $sscanf(text, "%s %f", name, value);
            if (text[0] == "#" || text == "\n") begin
                // comment or blank line
            end else if (status != 2) begin
                $display("alfin_map: error: %s: unreadable line %0s", path, text);
                $finish(1);
            end else begin
                case (name)
                    "gain": gain = value;
                    "share": share = value;
                    "lift": lift = value;
                    "curvature": curvature = value;
                    "y_mid": y_mid = value;
                    "coupling": coupling = value;
                    "residual": residual = value;
                    "pedestal": pedestal = value;
                    "vstart": vstart = value;
                    "vref": vref = value;
                    "noise_sigma": noise_sigma = value;
                    "slicer_offset": slicer_offset = value;
                    "knot_x": knot_x[knots] = value;
                    "knot_y": begin
                        knot_y[knots] = value;
                        knots++;
                    end
                    default: begin
                        $display("alfin_map: error: %s: unknown name %s", path, name);
                        $finish(1);
                    end
                endcase
                if (knots >= MAX_KNOTS) begin
                    $display("alfin_map: error: %s: more than %0d knots", path, MAX_KNOTS);
                    $finish(1);
                end
            end
        end
        $fclose(file);
        if (knots < 2) begin
            $display("alfin_map: error: %s: %0d knots, at least 2 needed", path, knots);
            $finish(1);
        end
        void'($value$plusargs("map_seed=%d", seed));
        hold_a = 0.0;
        hold_b = 0.0;
        x = 0.0;
        y = 0.0;
        y_start = 0.0;
        q = 1'b0;
    end

    // switches
    // The logic moves every switch on one falling edge, and the holds' interlocks order them:
    // the destination stops tracking, the latch samples, the destination stacks onto x, and
    // the old source starts to track from its own value. The model waits 10 ps for all of
    // them to arrive and then takes the steps in that order.
    logic last_trk_a, last_trk_b, last_sel_a, last_sel_b;

    initial begin
        last_trk_a = 1'b0;
        last_trk_b = 1'b0;
        last_sel_a = 1'b0;
        last_sel_b = 1'b0;
    end

    always @(preset or wake or trk_a or trk_b or sel_a or sel_b) begin
        #0.01;
        if (wake) begin
            if (preset) begin
                hold_a = vstart;
                hold_b = vstart;
            end

            // destination samples
            if (last_trk_a && !trk_a || last_trk_b && !trk_b) begin
                y = track(x, y_start);
                x = x + coupling * (y - y_start);
                if (last_trk_a && !trk_a)
                    hold_a = y;
                else
                    hold_b = y;
            end

            // new source stacks onto x
            if (!last_sel_a && sel_a)
                x = stack(hold_a, x) + hold_noise();
            else if (!last_sel_b && sel_b)
                x = stack(hold_b, x) + hold_noise();

            // old source tracks from its own value
            if (!last_trk_a && trk_a)
                y_start = hold_a;
            else if (!last_trk_b && trk_b)
                y_start = hold_b;
        end
        last_trk_a = trk_a;
        last_trk_b = trk_b;
        last_sel_a = sel_a;
        last_sel_b = sel_b;
    end

    // slicer, a nanosecond after its clock, on the value that the destination has just held
    always @(posedge lclk) begin
        #1;
        q <= wake && (y - vref - slicer_offset > 0.0);
    end

    always @(negedge wake)
        q <= 1'b0;

endmodule

`default_nettype wire
