`timescale 1ns / 1ps
`default_nettype none

// MAP set runs the logic around the map model, one map a simulation, chosen by +map_case=
module alfin_logic_tb #(parameter bit MAP = 1'b0);

    localparam real PERIOD = 500.0;
    localparam real READY_LIMIT = 73.5 * PERIOD;
    localparam int READY_EDGES = 73;
    localparam int FIRST_TAKEN_EDGE = 9;
    localparam int FIRST_TESTED = 5;
    localparam int WINDOW = 64;
    localparam int MAX_LAG = 8;
    localparam int SETTLE_CLOCKS = 4;
    localparam int WAIT_CLOCKS = 150;
    localparam real ENTROPY = 0.5;
    localparam int ALPHA_LOG2 = 20;

    logic clk = 1'b0;
    logic enable;
    logic latch_q = 1'bx;
    wire map_q;
    int tie = -1;
    wire q = !MAP ? latch_q : tie == 0 ? 1'b0 : tie == 1 ? 1'b1 : map_q;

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

    generate
        if (MAP) begin : map_core
            alfin_map map (
                .wake(wake), .preset(preset), .trk_a(trk_a), .trk_b(trk_b), .sel_a(sel_a),
                .sel_b(sel_b), .lclk(lclk), .q(map_q)
            );
        end else begin : no_map
            assign map_q = 1'b0;
        end
    endgenerate

    always #(PERIOD / 2) clk = !clk;

    // bookkeeping
    int failures = 0;
    int unknown_outputs = 0;
    int case_failures = 0;
    string case_name = "reset";
    string misses = "";
    string listed = "";
    int listed_misses = 0;
    int cases = 0;

    // checks made while case_listed is set stand for a known weakness of the health test or
    // of the map: they are reported and counted apart, and do not fail the run
    logic case_listed = 1'b0;
    int case_hard_failures = 0;

    function automatic void check(logic condition, string message);
        if (condition !== 1'b1) begin
            if (!case_listed) begin
                failures++;
                case_hard_failures++;
            end
            case_failures++;
            $display("%s %s at %0.3f ns: %s", case_listed ? "LISTED" : "FAIL", case_name, $realtime, message);
        end
    endfunction

    task automatic begin_case(string name);
        case_name = name;
        case_failures = 0;
        case_hard_failures = 0;
        case_listed = 1'b0;
        cases++;
    endtask

    task automatic end_case();
        if (case_failures == 0)
            $display("case %s: pass", case_name);
        else if (case_hard_failures == 0) begin
            $display("case %s: LISTED MISS, %0d checks failed", case_name, case_failures);
            listed = {listed, " ", case_name};
            listed_misses++;
        end else begin
            $display("case %s: MISS, %0d checks failed", case_name, case_failures);
            misses = {misses, " ", case_name};
        end
        case_listed = 1'b0;
    endtask

    // cutoffs from SP 800-90B section 4.4, worked here in real arithmetic
    int rct_cutoff;
    int apt_cutoff;

    function automatic int binomial_cutoff(int trials, real p, real alpha);
        real term;
        real tail;
        int cutoff;
        tail = 0.0;
        cutoff = trials + 1;
        for (int k = trials; k >= 0; k--) begin
            term = 1.0;
            for (int j = 1; j <= k; j++)
                term = term * (trials - k + j) / j;
            term = term * p ** k * (1.0 - p) ** (trials - k);
            tail = tail + term;
            if (tail > alpha)
                return cutoff;
            cutoff = k;
        end
        return cutoff;
    endfunction

    // latch model
    // q settles 10 ns after lclk rises and holds until the next firing; the map model's q
    // settles 1 ns after lclk. The logic reads either on the next rising edge.
    typedef enum {RANDOM, STUCK, PATTERN, SCRIPT, LOCK, NOISY_CYCLE} source_kind;

    source_kind source = RANDOM;
    logic stuck_value;
    logic [15:0] pattern_bits;
    int pattern_length;
    logic [WINDOW-1:0] script;
    int script_window = 0;
    int lock_start;
    logic [31:0] noise = 32'h1;
    logic [WINDOW-1:0] startup_window;
    int firing = 0;
    logic latest = 1'bx;
    logic previous = 1'bx;

    function automatic logic draw();
        noise ^= noise << 13;
        noise ^= noise >> 17;
        noise ^= noise << 5;
        return noise[31];
    endfunction

    function automatic logic next_decision(int index);
        logic random_bit;
        random_bit = draw();
        case (source)
            STUCK: return stuck_value;
            PATTERN: return pattern_bits[index % pattern_length];
            SCRIPT:
                if (index >= FIRST_TESTED + WINDOW * script_window
                    && index < FIRST_TESTED + WINDOW * (script_window + 1))
                    return script[index - FIRST_TESTED - WINDOW * script_window];

            // random up to the lock, whose first period follows a bit that breaks the lag
            LOCK:
                if (index - FIRST_TESTED >= lock_start)
                    return pattern_bits[(index - FIRST_TESTED - lock_start) % pattern_length];
                else if (index - FIRST_TESTED == lock_start - 1)
                    return !pattern_bits[pattern_length - 1];

            // a cycle of period 3 with one point on vref, so that only its third bit is noise
            NOISY_CYCLE:
                if ((index - FIRST_TESTED) % 3 != 2)
                    return (index - FIRST_TESTED) % 3 == 0;
            default: ;
        endcase
        return random_bit;
    endfunction

    // firing 0 is on the edge that raises wake, and firing FIRST_TESTED is the first decision tested
    always @(posedge wake)
        firing = 0;

    always @(posedge lclk) begin
        #10;
        if (!MAP)
            latch_q = next_decision(firing);
        previous = latest;
        latest = MAP ? q : latch_q;
        if (firing >= FIRST_TESTED && firing < FIRST_TESTED + WINDOW)
            startup_window[firing - FIRST_TESTED] = latest;
        firing++;
    end

    // reference start-up verdict
    // k equal decisions in a row are k - 1 lag-1 repeats
    function automatic int longest_run(logic [WINDOW-1:0] window);
        return longest_lag_run(window, 1) + 1;
    endfunction

    function automatic int first_value_count(logic [WINDOW-1:0] window);
        int same;
        same = 0;
        for (int n = 0; n < WINDOW; n++)
            if (window[n] == window[0])
                same++;
        return same;
    endfunction

    // 0 when no period up to MAX_LAG holds over the window
    function automatic int shortest_period(logic [WINDOW-1:0] window);
        logic holds;
        for (int period = 1; period <= MAX_LAG; period++) begin
            holds = 1'b1;
            for (int n = 0; n + period < WINDOW; n++)
                if (window[n + period] != window[n])
                    holds = 1'b0;
            if (holds)
                return period;
        end
        return 0;
    endfunction

    // the most decisions in a row that equal the one lag before
    function automatic int longest_lag_run(logic [WINDOW-1:0] window, int lag);
        int run;
        int longest;
        run = 0;
        longest = 0;
        for (int n = lag; n < WINDOW; n++) begin
            run = window[n] == window[n - lag] ? run + 1 : 0;
            if (run > longest)
                longest = run;
        end
        return longest;
    endfunction

    function automatic int longest_of_lags(logic [WINDOW-1:0] window);
        int longest;
        longest = 0;
        for (int lag = 1; lag <= MAX_LAG; lag++)
            if (longest_lag_run(window, lag) > longest)
                longest = longest_lag_run(window, lag);
        return longest;
    endfunction

    function automatic logic window_passes(logic [WINDOW-1:0] window);
        return longest_run(window) < rct_cutoff && first_value_count(window) < apt_cutoff
               && longest_of_lags(window) < rct_cutoff;
    endfunction

    // event times
    real enable_rise_time = -1.0;
    real enable_fall_time = -1.0;
    real wake_rise_time = -1.0;
    real preset_rise_time = -1.0;
    real preset_fall_time = -1.0;
    int preset_rises = 0;
    int edges_since_enable = 0;
    real ready_rise_time = -1.0;
    real slowest_ready = 0.0;
    real first_select_time = -1.0;
    real ready_fall_time = -1.0;
    int ready_edges = -1;
    int ready_rises = 0;
    real fail_rise_time = -1.0;
    int fail_edges = -1;
    int bits_before_ready = 0;

    always @(posedge clk)
        edges_since_enable++;

    always @(posedge wake)
        wake_rise_time = $realtime;

    always @(posedge preset) begin
        preset_rise_time = $realtime;
        preset_rises++;
    end

    always @(negedge preset)
        if ($realtime != enable_fall_time)
            preset_fall_time = $realtime;

    always @(posedge sel_a)
        if (first_select_time < 0.0)
            first_select_time = $realtime;

    always @(posedge ready) begin
        ready_rise_time = $realtime;
        ready_edges = edges_since_enable;
        ready_rises++;
    end

    always @(negedge ready)
        ready_fall_time = $realtime;

    always @(posedge fail) begin
        fail_rise_time = $realtime;
        fail_edges = edges_since_enable;
    end

    // which tests fail, on the decision they fail
    always @(posedge clk)
        if (dut.fault === 1'b1) begin
            string tests;
            tests = "";
            if (dut.repeat_hit)
                tests = {tests, " repetition"};
            if (dut.proportion_hit)
                tests = {tests, " proportion"};
            for (int lag = 1; lag <= MAX_LAG; lag++)
                if (dut.lag_hit[lag])
                    tests = {tests, $sformatf(" lag_%0d", lag)};
            #0.001;
            $display("%s: fault on decision %0d:%s", case_name, edges_since_enable - FIRST_TAKEN_EDGE, tests);
        end

    always @(posedge bit_out) begin
        #0.001;
        if (ready !== 1'b1)
            bits_before_ready++;
    end

    function automatic real clock_phase();
        return $realtime - PERIOD * $floor($realtime / PERIOD);
    endfunction

    // switch edges
    // every switch, plate and preset moves on a falling edge of clk, or opens when enable falls
    function automatic void switch_moves(string name);
        if ($realtime > 0)
            check(clock_phase() == 0.0 && clk == 1'b0 || $realtime == enable_fall_time,
                  {name, " moves away from a falling edge of clk"});
    endfunction

    always @(sel_a) switch_moves("sel_a");
    always @(sel_b) switch_moves("sel_b");
    always @(trk_a) switch_moves("trk_a");
    always @(trk_b) switch_moves("trk_b");
    always @(lift_a) switch_moves("lift_a");
    always @(lift_b) switch_moves("lift_b");
    always @(preset) switch_moves("preset");

    // a second change of one output in the same instant is a glitch, unless enable fell
    // then
    wire [10:0] drives = {wake, trk_a, trk_b, sel_a, sel_b, lift_a, lift_b, preset, lclk, ready, fail};
    real drive_change [0:10];
    logic [10:0] drives_seen = 'x;

    initial
        for (int k = 0; k <= 10; k++)
            drive_change[k] = -1.0;

    always @(drives)
        for (int k = 0; k <= 10; k++)
            if (drives[k] !== drives_seen[k]) begin
                if ($realtime > 1.0 && $realtime != enable_fall_time)
                    check($realtime != drive_change[k], $sformatf("output %0d of wake .. fail glitched", 10 - k));
                drive_change[k] = $realtime;
                drives_seen[k] = drives[k];
            end

    // invariants, sampled 1 ps after any output moves
    wire [11:0] outputs = {wake, trk_a, trk_b, sel_a, sel_b, lift_a, lift_b, preset, lclk, bit_out, ready, fail};

    always @(outputs or clk) begin
        #0.001;
        if ($realtime > 1.0) begin
            check(!(sel_a && trk_a), "hold A on x and y together");
            check(!(sel_b && trk_b), "hold B on x and y together");
            check(!(sel_a && sel_b), "A meets B on x");
            check(!(trk_a && trk_b), "A meets B on y");
            check(!(lift_a && lift_b), "both bottom plates on vshift");
            check(!wake || preset || (sel_a ^ sel_b) || !(sel_a || sel_b || trk_a || trk_b),
                  "a hold half in its role");
            check(wake || !(sel_a || sel_b || trk_a || trk_b || lift_a || lift_b || preset), "switch closed while asleep");
            check(!(preset && (sel_a || sel_b || trk_a || trk_b || lift_a || lift_b)), "hold switch closed during preset");
            check(lclk === (!clk && wake), "lclk differs from wake and clk low");
            check(!bit_out || ready, "bit high while ready is low");
            check(!(ready || bit_out) || wake, "ready or bit high while asleep");
            check(!(ready && fail), "ready and fail high together");
            check(enable || !(wake || ready || bit_out || fail), "output high while enable is low");
        end
    end

    // roles
    // after settle one hold drives x with its plate lifted, the other tracks y, and the roles
    // swap on every falling edge; hold A is the first source
    logic last_sel_a;
    logic last_running = 1'b0;

    always @(negedge clk) begin
        #0.001;
        if (wake && !preset) begin
            check(sel_a ^ sel_b, "not exactly one hold selected");
            check(sel_a == trk_b && sel_b == trk_a, "source and destination are the same hold");
            check(lift_a == sel_a && lift_b == sel_b, "lift does not follow the source");
            if (last_running)
                check(sel_a != last_sel_a, "roles did not swap");
            else
                check(sel_a, "hold B is the first source");
        end
        last_sel_a = sel_a;
        last_running = wake && !preset;
    end

    // unknown outputs, once reset has been applied
    always @(clk) begin
        #0.001;
        if ($realtime > 1.0 && ^outputs === 1'bx) begin
            unknown_outputs++;
            $display("UNKNOWN %s at %0.3f ns: outputs %b", case_name, $realtime, outputs);
        end
    end

    // stimulus helpers
    task automatic go_to_sleep(int clocks);
        enable_fall_time = $realtime;
        enable = 1'b0;
        repeat (clocks) @(posedge clk);
    endtask

    // enable rises offset ns after a rising edge of clk
    task automatic wake_after(real offset);
        @(posedge clk);
        #(offset);
        enable_rise_time = $realtime;
        edges_since_enable = 0;
        ready_rises = 0;
        ready_edges = -1;
        fail_edges = -1;
        ready_rise_time = -1.0;
        fail_rise_time = -1.0;
        bits_before_ready = 0;
        wake_rise_time = -1.0;
        preset_rise_time = -1.0;
        preset_fall_time = -1.0;
        preset_rises = 0;
        first_select_time = -1.0;
        enable = 1'b1;
    endtask

    task automatic wait_for_ready(int limit);
        for (int clocks = 0; clocks < limit && ready !== 1'b1; clocks++)
            @(negedge clk);
    endtask

    task automatic check_asleep(string when);
        check(outputs === 12'b0, {"outputs not all low ", when});
    endtask

    // preset rises on the falling edge after wake and falls exactly SETTLE_CLOCKS later, on
    // the edge where hold A first drives x
    task automatic check_settle();
        check(preset_rises == 1, $sformatf("preset rose %0d times", preset_rises));
        check(wake_rise_time >= 0.0 && preset_rise_time == wake_rise_time + PERIOD / 2,
              "preset did not rise on the falling edge after wake");
        check(preset_fall_time - preset_rise_time == SETTLE_CLOCKS * PERIOD,
              $sformatf("preset high for %0.3f ns", preset_fall_time - preset_rise_time));
        check(first_select_time == preset_fall_time, "hold A did not start to drive x as preset fell");
    endtask

    task automatic check_startup();
        check_settle();
        check(ready_rises == 1, "ready did not rise once");
        check(ready_edges == READY_EDGES,
              $sformatf("ready after %0d rising edges, expected %0d", ready_edges, READY_EDGES));
        check(ready_rise_time - enable_rise_time <= READY_LIMIT,
              $sformatf("ready %0.3f ns after enable", ready_rise_time - enable_rise_time));
        if (ready_rise_time - enable_rise_time > slowest_ready)
            slowest_ready = ready_rise_time - enable_rise_time;
        check(fail === 1'b0, "fail raised");
        check(bits_before_ready == 0, "bit high before ready");
        check(window_passes(startup_window), "reference verdict on the start-up window is a failure");
    endtask

    // bit carries the decision that the latch took two falling edges before
    task automatic check_bits(int count);
        int mismatches;
        mismatches = 0;
        repeat (count) begin
            @(negedge clk);
            #0.001;
            if (bit_out !== previous)
                mismatches++;
        end
        check(mismatches == 0, $sformatf("%0d of %0d bits differ from the decisions", mismatches, count));
    endtask

    task automatic check_rejected(string what);
        check_settle();
        check(fail === 1'b1, {"fail not raised on ", what});
        check(ready_rises == 0, {"ready rose on ", what});
        check(bits_before_ready == 0, {"bit high on ", what});
        check(fail_edges > 0 && fail_edges <= READY_EDGES,
              $sformatf("fail raised %0d rising edges after enable", fail_edges));
        go_to_sleep(1);
        check(fail === 1'b0, "fail held after enable fell");
    endtask

    // cases
    // enable starts unknown, so its first low level is an edge for the asynchronous reset
    task automatic run_reset();
        begin_case("reset");
        enable = 1'b0;
        #1;
        if (^outputs === 1'bx)
            unknown_outputs++;
        check_asleep("while enable is low and q is unknown");
        repeat (4) @(posedge clk);
        #1;
        check_asleep("after four clocks asleep");
        end_case();
    endtask

    task automatic run_cutoffs();
        begin_case("cutoffs");
        rct_cutoff = 1 + $rtoi($ceil(ALPHA_LOG2 / ENTROPY));
        apt_cutoff = binomial_cutoff(WINDOW, 2.0 ** -ENTROPY, 2.0 ** -ALPHA_LOG2);
        check(rct_cutoff == 41, $sformatf("repetition cutoff worked to %0d", rct_cutoff));
        check(apt_cutoff == 61, $sformatf("proportion cutoff worked to %0d", apt_cutoff));
        check(dut.RCT_CUTOFF == rct_cutoff, $sformatf("design repetition cutoff %0d", dut.RCT_CUTOFF));
        check(dut.APT_CUTOFF == apt_cutoff, $sformatf("design proportion cutoff %0d", dut.APT_CUTOFF));
        end_case();
    endtask

    task automatic run_healthy(string name, logic [31:0] seed, real offset, logic drop_high);
        begin_case(name);
        go_to_sleep(3);
        source = RANDOM;
        noise = seed;
        wake_after(offset);
        wait_for_ready(WAIT_CLOCKS);
        check_startup();
        check_bits(WINDOW);

        // enable falls inside a clock phase
        if (drop_high) begin
            @(posedge clk);
            #100;
        end else begin
            @(negedge clk);
            #100;
            check(sel_a || sel_b, "no hold selected before enable falls");
        end
        check(ready === 1'b1, "ready low before enable falls");
        enable_fall_time = $realtime;
        enable = 1'b0;
        #0.001;
        check_asleep("1 ps after enable fell");
        end_case();
    endtask

    task automatic run_stuck(string name, logic value);
        begin_case(name);
        go_to_sleep(3);
        source = STUCK;
        stuck_value = value;
        wake_after(200.0);
        repeat (WAIT_CLOCKS) @(posedge clk);
        check(fail_edges == FIRST_TAKEN_EDGE + rct_cutoff - 1,
              $sformatf("fail %0d rising edges after enable, the repetition count gives %0d",
                        fail_edges, FIRST_TAKEN_EDGE + rct_cutoff - 1));
        check_rejected(name);
        end_case();
    endtask

    task automatic run_pattern(string name, logic [15:0] bits, int length, logic passes);
        logic [WINDOW-1:0] expected;
        begin_case(name);
        for (int n = 0; n < WINDOW; n++)
            expected[n] = bits[(n + FIRST_TESTED) % length];
        check(window_passes(expected) == passes,
              $sformatf("pattern has run %0d, count %0d, period %0d", longest_run(expected),
                        first_value_count(expected), shortest_period(expected)));
        go_to_sleep(3);
        source = PATTERN;
        pattern_bits = bits;
        pattern_length = length;
        wake_after(300.0);
        finish_window_case(name, expected, passes, "pattern");
    endtask

    // the start-up test has seen the window: it must match, and ready or fail must follow
    task automatic finish_window_case(string name, logic [WINDOW-1:0] expected, logic passes,
                                      string source_name);
        repeat (WAIT_CLOCKS) @(posedge clk);
        check(startup_window === expected, {"start-up window differs from the ", source_name});
        if (passes) begin
            check_startup();
            go_to_sleep(1);
        end else
            check_rejected(name);
        end_case();
    endtask

    task automatic run_script(string name, logic [WINDOW-1:0] bits, int longest, int same, logic passes);
        begin_case(name);
        check((longest < 0 || longest_run(bits) == longest) && (same < 0 || first_value_count(bits) == same)
              && shortest_period(bits) == 0,
              $sformatf("script has run %0d, count %0d, period %0d", longest_run(bits),
                        first_value_count(bits), shortest_period(bits)));
        check(window_passes(bits) == passes, "reference verdict differs");
        go_to_sleep(3);
        source = SCRIPT;
        script = bits;
        script_window = 0;
        noise = 32'h2545f491;
        wake_after(50.0);
        finish_window_case(name, bits, passes, "script");
    endtask

    // a run of ones in random surroundings
    function automatic logic [WINDOW-1:0] run_script_bits(int first, int length);
        logic [WINDOW-1:0] bits;
        noise = 32'h9e3779b9;
        for (int n = 0; n < WINDOW; n++)
            bits[n] = draw();
        for (int n = first; n < first + length; n++)
            bits[n] = 1'b1;
        bits[first - 1] = 1'b0;
        bits[first + length] = 1'b0;
        return bits;
    endfunction

    // ones except at the first few of four places, spread so that no run reaches the
    // repetition cutoff
    localparam logic [23:0] ZERO_PLACES = {6'd8, 6'd48, 6'd32, 6'd16};

    function automatic logic [WINDOW-1:0] proportion_script_bits(int zeros);
        logic [WINDOW-1:0] bits;
        bits = '1;
        for (int n = 0; n < zeros; n++)
            bits[ZERO_PLACES[6 * n +: 6]] = 1'b0;
        return bits;
    endfunction

    // the script fills the first window after ready
    task automatic run_online_script(string name, logic [WINDOW-1:0] bits, logic passes);
        int bits_after_fail;
        begin_case(name);
        check(window_passes(bits) == passes, "reference verdict differs");
        go_to_sleep(3);
        source = SCRIPT;
        script = bits;
        script_window = 1;
        noise = 32'h7f4a7c15;
        wake_after(200.0);
        wait_for_ready(WAIT_CLOCKS);
        check_startup();
        bits_after_fail = 0;
        repeat (WINDOW + 8) begin
            @(negedge clk);
            if (fail === 1'b1 && (ready !== 1'b0 || bit_out !== 1'b0))
                bits_after_fail++;
        end
        if (passes)
            check(fail === 1'b0 && ready === 1'b1, "window after ready rejected");
        else begin
            check(fail === 1'b1, "fail not raised");
            check(fail_edges > READY_EDGES && fail_edges <= READY_EDGES + WINDOW + 1,
                  $sformatf("fail raised %0d rising edges after enable", fail_edges));
            check(fail_rise_time == ready_fall_time, "ready did not fall on the edge that raised fail");
            check(bits_after_fail == 0, "ready or bit high after fail");
        end
        go_to_sleep(1);
        check(fail === 1'b0, "fail held after enable fell");
        end_case();
    endtask

    function automatic logic [WINDOW-1:0] lock_bits();
        logic [WINDOW-1:0] bits;
        for (int n = 0; n < WINDOW; n++)
            bits[n] = n % 2 == 0;
        return bits;
    endfunction

    // a 1010 lock broken only by its first decision or only by its last
    function automatic logic [WINDOW-1:0] broken_lock_bits(int place);
        logic [WINDOW-1:0] bits;
        bits = lock_bits();
        bits[place] = !bits[place];
        return bits;
    endfunction

    // locks
    // a lock of period lag from tested decision start on, after random decisions; its first
    // locked decision follows one that breaks the lag. The repetition count catches a stuck
    // source one decision before its lag-1 count would.
    function automatic int lock_fail_decision(int start, int lag);
        return start + rct_cutoff - 1 + (lag == 1 ? 0 : lag);
    endfunction

    function automatic logic [15:0] lock_pattern(int lag);
        case (lag)
            1: return 16'b1;
            2: return 16'b01;
            3: return 16'b011;
            4: return 16'b0111;
            5: return 16'b01011;
            6: return 16'b010111;
            7: return 16'b0001011;
            default: return 16'b1000_1011;
        endcase
    endfunction

    task automatic run_lock(string name, int lag, int start);
        int expected;
        int failed_at;
        logic released;
        begin_case(name);
        expected = lock_fail_decision(start, lag);
        released = expected >= WINDOW + 1;
        go_to_sleep(3);
        source = LOCK;
        pattern_bits = lock_pattern(lag);
        pattern_length = lag;
        lock_start = start;
        noise = 32'h3c6ef372 + lag + 64 * start;
        wake_after(175.0);
        for (int clocks = 0; clocks < FIRST_TAKEN_EDGE + expected + 20 && fail !== 1'b1; clocks++)
            @(negedge clk);
        failed_at = fail_edges - FIRST_TAKEN_EDGE;
        $display("%s: lock of period %0d from decision %0d, fail on decision %0d, %0d locked bits out",
                 name, lag, start, failed_at,
                 ready_rises > 0 ? failed_at - (start > WINDOW ? start : WINDOW) : 0);
        check_settle();
        check(fail === 1'b1, "fail not raised on the lock");
        check(failed_at == expected, $sformatf("fail on decision %0d, expected %0d", failed_at, expected));
        check(failed_at - start + 1 <= rct_cutoff + lag,
              $sformatf("fail %0d decisions into the lock", failed_at - start + 1));
        check(bits_before_ready == 0, "bit high before ready");
        check(ready_rises == released, $sformatf("ready rose %0d times", ready_rises));
        if (released) begin
            check(ready_edges == READY_EDGES, $sformatf("ready after %0d rising edges", ready_edges));
            check(fail_rise_time == ready_fall_time, "ready did not fall on the edge that raised fail");
        end
        check(ready === 1'b0 && bit_out === 1'b0, "ready or bit high after fail");
        go_to_sleep(1);
        check(fail === 1'b0, "fail held after enable fell");
        end_case();
    endtask

    // a cycle of period 3 whose third point sits on vref: each lag count is broken by the
    // noise within a few decisions and the RCT and APT see a fair mix, so the health test
    // cannot tell it from a source of 1/3 bit per bit
    task automatic run_noisy_cycle();
        begin_case("noisy_cycle_3");
        case_listed = 1'b1;
        go_to_sleep(3);
        source = NOISY_CYCLE;
        noise = 32'h1b873593;
        wake_after(150.0);
        for (int clocks = 0; clocks < WAIT_CLOCKS + 16 * WINDOW && fail !== 1'b1; clocks++)
            @(negedge clk);
        $display("noisy_cycle_3: ready rose %0d times, fail %b after %0d rising edges",
                 ready_rises, fail, edges_since_enable);
        check(fail === 1'b1, "a cycle of period 3 with one noisy point passes the health test");
        go_to_sleep(1);
        end_case();
    endtask

    task automatic run_stick_after_ready();
        int stick_edges;
        int bits_after_fail;
        begin_case("stuck_after_ready");
        go_to_sleep(3);
        source = RANDOM;
        noise = 32'hc0ffee11;
        wake_after(120.0);
        wait_for_ready(WAIT_CLOCKS);
        check_startup();
        repeat (10) @(posedge clk);

        // the latch sticks from the next firing
        #100;
        stick_edges = edges_since_enable;
        source = STUCK;
        stuck_value = 1'b1;
        for (int clocks = 0; clocks < 2 * rct_cutoff && fail !== 1'b1; clocks++)
            @(negedge clk);
        check(fail === 1'b1, "fail not raised");
        check(fail_edges - stick_edges <= rct_cutoff + 1,
              $sformatf("fail %0d rising edges after the latch stuck", fail_edges - stick_edges));
        check(fail_rise_time == ready_fall_time, "ready did not fall on the edge that raised fail");

        // a source that recovers releases no bits
        source = RANDOM;
        bits_after_fail = 0;
        repeat (WAIT_CLOCKS) begin
            @(negedge clk);
            if (bit_out !== 1'b0 || ready !== 1'b0 || fail !== 1'b1)
                bits_after_fail++;
        end
        check(bits_after_fail == 0, $sformatf("%0d clocks with bit, ready or fail wrong after fail", bits_after_fail));
        go_to_sleep(1);
        check(fail === 1'b0, "fail held after enable fell");

        // wakes again
        wake_after(450.0);
        wait_for_ready(WAIT_CLOCKS);
        check_startup();
        go_to_sleep(1);
        end_case();
    endtask

    // enable falls at offset ns after a falling edge, with the roles running; every output
    // must be low 1 ps later, each having moved once. The invariants are sampled 1 ps after
    // each clock edge, so an offset of 1 ps would race them.
    task automatic run_drop_phase(string name, real offset);
        begin_case(name);
        go_to_sleep(3);
        source = RANDOM;
        noise = 32'h51ed270b + $rtoi(offset * 1000.0);
        wake_after(60.0);
        wait_for_ready(WAIT_CLOCKS);
        check_startup();
        repeat (5) @(negedge clk);
        #(offset);
        check(sel_a ^ sel_b, "roles not running before enable falls");
        enable_fall_time = $realtime;
        enable = 1'b0;
        #0.001;
        check_asleep($sformatf("1 ps after enable fell %0.3f ns after a falling edge", offset));
        repeat (2) @(posedge clk);
        check_asleep("two clocks after enable fell");
        end_case();
    endtask

    task automatic run_sleep_with_bit(string name, logic clock_high);
        int clocks;
        begin_case(name);
        go_to_sleep(3);
        source = RANDOM;
        noise = 32'h0badf00d;
        wake_after(333.0);
        wait_for_ready(WAIT_CLOCKS);
        check_startup();

        // wait for a one on bit
        clocks = 0;
        do begin
            @(posedge clk);
            #1;
            clocks++;
        end while (bit_out !== 1'b1 && clocks < WAIT_CLOCKS);
        if (!clock_high)
            @(negedge clk);
        #100;
        check(bit_out === 1'b1 && ready === 1'b1, "bit and ready not both high before enable falls");
        check(clk === clock_high, "enable falls in the wrong phase");
        enable_fall_time = $realtime;
        enable = 1'b0;
        #0.001;
        check_asleep("1 ps after enable fell");
        repeat (2) @(posedge clk);
        end_case();
    endtask

    // periods whose reach is checked at the edge of the start-up window
    localparam logic [31:0] REACH_LAGS = {8'd8, 8'd3, 8'd2, 8'd1};

    task automatic run_latch_cases();
        int lag;
        run_healthy("healthy_after_rise", 32'h00000001, 0.001, 1'b1);
        run_healthy("healthy_quarter", 32'h1234abcd, 125.0, 1'b0);
        run_healthy("healthy_before_fall", 32'h5eed0003, 249.999, 1'b1);
        run_healthy("healthy_after_fall", 32'h5eed0004, 250.001, 1'b0);
        run_healthy("healthy_three_quarters", 32'h5eed0005, 375.0, 1'b1);
        run_healthy("healthy_before_rise", 32'h5eed0006, 499.999, 1'b0);

        run_stuck("stuck_one", 1'b1);
        run_stuck("stuck_zero", 1'b0);
        run_pattern("lock_1010", 16'b10, 2, 1'b0);
        run_pattern("period_3", 16'b011, 3, 1'b0);
        run_pattern("period_8", 16'b1000_1011, 8, 1'b0);
        run_pattern("period_9", 16'b0_0100_1011, 9, 1'b1);

        run_script("repeat_40", run_script_bits(20, 40), 40, -1, 1'b1);
        run_script("repeat_41", run_script_bits(20, 41), 41, -1, 1'b0);
        run_script("proportion_60", proportion_script_bits(4), 15, 60, 1'b1);
        run_script("proportion_61", proportion_script_bits(3), 16, 61, 1'b0);
        run_script("lock_broken_first", broken_lock_bits(0), 2, 33, 1'b0);
        run_script("lock_broken_last", broken_lock_bits(WINDOW - 1), 2, 33, 1'b0);

        run_online_script("online_lock_1010", lock_bits(), 1'b0);
        run_online_script("online_lock_broken_first", broken_lock_bits(0), 1'b0);
        run_online_script("online_proportion_60", proportion_script_bits(4), 1'b1);
        run_online_script("online_proportion_61", proportion_script_bits(3), 1'b0);
        run_stick_after_ready();
        run_sleep_with_bit("sleep_clock_high", 1'b1);
        run_sleep_with_bit("sleep_clock_low", 1'b0);

        run_drop_phase("drop_after_fall", 0.002);
        run_drop_phase("drop_low_phase", 137.0);
        run_drop_phase("drop_before_rise", 249.999);
        run_drop_phase("drop_after_rise", 250.002);
        run_drop_phase("drop_high_phase", 401.0);
        run_drop_phase("drop_before_fall", 499.999);

        for (lag = 1; lag <= MAX_LAG; lag++)
            run_lock($sformatf("lock_after_ten_period_%0d", lag), lag, 10);
        for (int k = 0; k < 4; k++) begin
            lag = REACH_LAGS[8 * k +: 8];
            run_lock($sformatf("lock_reach_period_%0d_caught", lag), lag,
                     WINDOW + 1 - rct_cutoff - lag + (lag == 1));
            run_lock($sformatf("lock_reach_period_%0d_passed", lag), lag,
                     WINDOW + 2 - rct_cutoff - lag + (lag == 1));
            run_lock($sformatf("lock_after_ready_period_%0d", lag), lag, 100);
        end
        run_noisy_cycle();
    endtask

    // map cases
    // the logic drives the map model and slices its y, one map a simulation
    localparam int ONLINE_WINDOWS = 16;
    string map_case;

    function automatic string window_text(logic [WINDOW-1:0] window);
        string text;
        text = "";
        for (int n = 0; n < WINDOW; n++)
            text = {text, window[n] ? "1" : "0"};
        return text;
    endfunction

    // an ideal tent map reaches ready and stays there
    task automatic run_map_tent();
        begin_case("map_tent");
        go_to_sleep(3);
        wake_after(200.0);
        wait_for_ready(WAIT_CLOCKS);
        check_startup();
        check_bits(WINDOW);
        repeat (ONLINE_WINDOWS * WINDOW) @(negedge clk);
        check(ready === 1'b1 && fail === 1'b0,
              $sformatf("ready %b and fail %b %0d windows after ready", ready, fail, ONLINE_WINDOWS));
        go_to_sleep(1);
        end_case();
    endtask

    // the circuit's own map at tt, from the model's fit to the drawn core
    task automatic run_map_circuit();
        begin_case("map_circuit");
        go_to_sleep(3);
        wake_after(200.0);
        wait_for_ready(WAIT_CLOCKS);
        check_startup();
        for (int clocks = 0; clocks < ONLINE_WINDOWS * WINDOW && fail !== 1'b1; clocks++)
            @(negedge clk);
        $display("map_circuit: start-up window %s", window_text(startup_window));
        $display("map_circuit: ready rose %0d times, %0d rising edges after enable", ready_rises, ready_edges);
        if (fail === 1'b1)
            $display("map_circuit: fail raised %0d rising edges after enable", fail_edges);
        else
            $display("map_circuit: fail low for %0d rising edges after enable", edges_since_enable);

        check(ready === 1'b1 && fail === 1'b0,
              $sformatf("ready %b and fail %b %0d windows after ready", ready, fail, ONLINE_WINDOWS));
        go_to_sleep(1);
        end_case();
    endtask

    // the lift moved so that the orbit locks into a stable cycle of period 2 within a few
    // clocks; the lag-2 count must catch it in the start-up test, within 41 + 2 decisions of
    // the first locked one
    task automatic run_map_lock();
        int start;
        int failed_at;
        begin_case("map_lock");
        go_to_sleep(3);
        wake_after(200.0);
        repeat (WAIT_CLOCKS + WINDOW) @(posedge clk);
        start = WINDOW;
        while (start > 0 && (start + 1 >= WINDOW || startup_window[start + 1] == startup_window[start - 1]))
            start--;
        failed_at = fail_edges - FIRST_TAKEN_EDGE;
        $display("map_lock: start-up window %s", window_text(startup_window));
        $display("map_lock: locked from decision %0d, fail on decision %0d, ready rose %0d times",
                 start, failed_at, ready_rises);
        check_settle();
        check(fail === 1'b1, "fail not raised on a locked map");
        check(start < WINDOW - rct_cutoff, "the map did not lock early in the start-up window");
        check(failed_at >= 0 && failed_at - start + 1 <= rct_cutoff + 2,
              $sformatf("fail %0d decisions after the lock", failed_at - start + 1));
        check(ready_rises == 0, "ready rose on a locked map");
        check(ready === 1'b0 && bit_out === 1'b0, "ready or bit high after fail");
        check(bits_before_ready == 0, "bit high before ready");
        go_to_sleep(1);
        check(fail === 1'b0, "fail held after enable fell");
        end_case();
    endtask

    // every decision the same, from a map whose y never reaches vref or from q tied
    task automatic run_map_stuck(string name);
        begin_case(name);
        go_to_sleep(3);
        wake_after(200.0);
        repeat (WAIT_CLOCKS) @(posedge clk);
        check(fail_edges == FIRST_TAKEN_EDGE + rct_cutoff - 1,
              $sformatf("fail %0d rising edges after enable, the repetition count gives %0d",
                        fail_edges, FIRST_TAKEN_EDGE + rct_cutoff - 1));
        check_rejected(name);
        end_case();
    endtask

    task automatic run_map_case();
        if (!$value$plusargs("map_case=%s", map_case)) begin
            $display("alfin_logic_tb: error: no +map_case= given");
            $finish;
        end
        // case on a string does not compare in Icarus, so the names are tested in turn
        if (map_case == "tent")
            run_map_tent();
        else if (map_case == "circuit")
            run_map_circuit();
        else if (map_case == "lock")
            run_map_lock();
        else if (map_case == "low")
            run_map_stuck("map_low");
        else if (map_case == "tied_one") begin
            tie = 1;
            run_map_stuck("map_tied_one");
        end else if (map_case == "tied_zero") begin
            tie = 0;
            run_map_stuck("map_tied_zero");
        end else begin
            $display("alfin_logic_tb: error: unknown map case %s", map_case);
            $finish;
        end
    endtask

    initial begin
        run_cutoffs();
        run_reset();
        if (MAP)
            run_map_case();
        else
            run_latch_cases();

        $display("cases = %0d", cases);
        if (slowest_ready > 0.0)
            $display("slowest enable to ready = %0.3f ns, %0.4f clocks", slowest_ready, slowest_ready / PERIOD);
        if (misses != "")
            $display("misses:%s", misses);
        if (listed != "")
            $display("listed misses:%s", listed);
        $display("listed_misses = %0d", listed_misses);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule

`default_nettype wire
