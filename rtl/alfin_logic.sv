`timescale 1ns / 1ps
`default_nettype none

// bit is a SystemVerilog keyword, so that port is the escaped identifier \bit
module alfin_logic (
    input  wire  clk,
    input  wire  enable,
    input  wire  q,
    output logic wake,
    output logic trk_a,
    output logic trk_b,
    output logic sel_a,
    output logic sel_b,
    output logic lift_a,
    output logic lift_b,
    output logic preset,
    output logic lclk,
    output logic \bit ,
    output logic ready,
    output logic fail
);

    // health test, NIST SP 800-90B section 4.4, cutoffs from tools/cutoffs.tcl
    // H = 1/2 bit per bit, the floor of its range, and false-alarm rate alpha = 2^-20
    localparam int ALPHA_LOG2 = 20;
    localparam int ENTROPY_NUM = 1;
    localparam int ENTROPY_DEN = 2;

    // repetition count: 1 + ceil(20 / 0.5) = 41
    localparam int RCT_CUTOFF = 1 + (ALPHA_LOG2 * ENTROPY_DEN + ENTROPY_NUM - 1) / ENTROPY_NUM;

    // adaptive proportion over 64 bits: 1 + CRITBINOM(64, 2^-0.5, 1 - 2^-20)
    // with p = 2^-0.5 = 0.7071 the binomial tail is P(X >= 60) = 5.1e-6 and
    // P(X >= 61) = 7.8e-7, either side of 2^-20 = 9.5e-7, so CRITBINOM = 60
    localparam int WINDOW = 64;
    localparam int CRITBINOM = 60;
    localparam int APT_CUTOFF = 1 + CRITBINOM;

    // RCT and APT both pass a 1010 lock, so every window is also checked for a
    // period up to 8; a fair source repeats with period p over 64 bits with
    // probability 2^-(64 - p), under 2^-55 for all eight together
    localparam int MAX_PERIOD = 8;

    // footers, ladder and vc; both holds track vstart
    localparam int SETTLE_CLOCKS = 4;

    localparam int AGE_WIDTH = $clog2(SETTLE_CLOCKS + 2);
    localparam int RUN_WIDTH = $clog2(RCT_CUTOFF + 1);
    localparam int COUNT_WIDTH = $clog2(WINDOW + 1);
    localparam int POSITION_WIDTH = $clog2(WINDOW);

    // enable synchroniser
    logic enable_meta;
    logic awake;

    always_ff @(posedge clk or negedge enable)
        if (!enable) begin
            enable_meta <= 1'b0;
            awake <= 1'b0;
        end else begin
            enable_meta <= 1'b1;
            awake <= enable_meta;
        end

    assign wake = awake;

    // settle
    // preset is a flop rather than a decode of age, so that it cannot glitch; it rises with
    // wake and falls on the edge that raises settled
    logic [AGE_WIDTH-1:0] age;
    logic settled;

    always_ff @(posedge clk or negedge enable)
        if (!enable)
            age <= '0;
        else if (awake && age != AGE_WIDTH'(SETTLE_CLOCKS + 1))
            age <= age + 1'b1;

    assign settled = awake && age >= AGE_WIDTH'(SETTLE_CLOCKS);

    always_ff @(posedge clk or negedge enable)
        if (!enable)
            preset <= 1'b0;
        else
            preset <= enable_meta && !(awake && age >= AGE_WIDTH'(SETTLE_CLOCKS - 1));

    // ping-pong roles
    // source_b is set while hold B drives x, so hold A tracks y and is the first source
    // after settle. It is cleared on clk rather than by enable: an asynchronous clear
    // racing awake low could pulse the other hold's switches when enable falls while clk
    // is low.
    logic source_b;

    always_ff @(posedge clk)
        source_b <= settled && !source_b;

    // source_b and settled only change while clk is high, when every switch is already open
    assign sel_a = !clk && settled && !source_b;
    assign sel_b = !clk && settled && source_b;
    assign trk_a = !clk && settled && source_b;
    assign trk_b = !clk && settled && !source_b;
    assign lclk = clk && awake;

    // bottom plates move as the switches close
    always_ff @(negedge clk or negedge enable)
        if (!enable) begin
            lift_a <= 1'b0;
            lift_b <= 1'b0;
        end else begin
            lift_a <= settled && !source_b;
            lift_b <= settled && source_b;
        end

    // latch decision, valid from shortly after the rising edge until the falling edge
    logic decision;

    always_ff @(negedge clk or negedge enable)
        if (!enable)
            decision <= 1'b0;
        else
            decision <= q;

    // first test
    // the first decision tested is the latch's on the edge that ends the first
    // test clock, so it is taken on the sixth rising edge after wake
    logic take;

    assign take = awake && age == AGE_WIDTH'(SETTLE_CLOCKS + 1) && !fail;

    // repetition count
    // from reset a first decision of either value starts a run of one
    logic run_value;
    logic [RUN_WIDTH-1:0] run_length;
    logic [RUN_WIDTH-1:0] run_next;
    logic repeat_hit;

    assign run_next = decision == run_value ? run_length + 1'b1 : RUN_WIDTH'(1);
    assign repeat_hit = run_next >= RUN_WIDTH'(RCT_CUTOFF);

    always_ff @(posedge clk or negedge enable)
        if (!enable) begin
            run_value <= 1'b0;
            run_length <= '0;
        end else if (take) begin
            run_value <= decision;
            run_length <= run_next;
        end

    // window position
    logic [POSITION_WIDTH-1:0] position;
    logic window_full;
    logic first;

    assign first = position == '0;

    always_ff @(posedge clk or negedge enable)
        if (!enable) begin
            position <= '0;
            window_full <= 1'b0;
        end else if (take) begin
            position <= position + 1'b1;
            window_full <= position == POSITION_WIDTH'(WINDOW - 1);
        end

    // adaptive proportion
    logic proportion_value;
    logic [COUNT_WIDTH-1:0] proportion_count;
    logic [COUNT_WIDTH-1:0] proportion_next;
    logic proportion_hit;

    assign proportion_next = first ? COUNT_WIDTH'(1)
                                   : proportion_count + (decision == proportion_value);
    assign proportion_hit = proportion_next >= COUNT_WIDTH'(APT_CUTOFF);

    always_ff @(posedge clk or negedge enable)
        if (!enable) begin
            proportion_value <= 1'b0;
            proportion_count <= '0;
        end else if (take) begin
            if (first)
                proportion_value <= decision;
            proportion_count <= proportion_next;
        end

    // short periods
    // recent[p] is the decision p samples back; broken[p] is set once the
    // window has shown b[n + p] != b[n]
    logic [MAX_PERIOD:1] recent;
    logic [MAX_PERIOD:1] broken;
    logic [MAX_PERIOD:1] broken_next;
    logic periodic;

    always_comb
        for (int period = 1; period <= MAX_PERIOD; period++)
            broken_next[period] = !first && (broken[period]
                || (position >= POSITION_WIDTH'(period) && decision != recent[period]));

    // judged on the clock after the window's last decision
    assign periodic = window_full && !(&broken);

    always_ff @(posedge clk or negedge enable)
        if (!enable) begin
            recent <= '0;
            broken <= '0;
        end else if (take) begin
            recent <= {recent[MAX_PERIOD-1:1], decision};
            broken <= broken_next;
        end

    // verdict
    // any failure clears ready on the edge that raises fail, and bit follows ready
    logic fault;
    logic ready_next;

    assign fault = take && (repeat_hit || proportion_hit || periodic);
    assign ready_next = take && !fault && (ready || window_full);

    always_ff @(posedge clk or negedge enable)
        if (!enable) begin
            fail <= 1'b0;
            ready <= 1'b0;
            \bit <= 1'b0;
        end else begin
            fail <= fail || fault;
            ready <= ready_next;
            \bit <= ready_next && decision;
        end

endmodule

`default_nettype wire
