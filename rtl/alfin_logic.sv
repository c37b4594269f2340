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

    // RCT and APT both pass a 1010 lock, so each lag up to 8 keeps a repetition count of
    // its own on b[n] == b[n - lag], with the RCT's cutoff
    localparam int MAX_LAG = 8;

    // footers, ladder and vc; both holds track vstart
    localparam int SETTLE_CLOCKS = 4;

    localparam int AGE_WIDTH = $clog2(SETTLE_CLOCKS + 1);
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

    // sequencer
    // Every switch output is a flop of its own on the falling edge, so all of them move
    // together and the order inside the edge is left to the interlocks of the holds. The
    // flops hold while asleep, so enable rising near an edge cannot move them.
    logic [AGE_WIDTH-1:0] age;
    logic started;
    logic running;
    logic source_b;
    logic sampled_running;
    logic running_next;
    logic source_b_next;

    assign running_next = age == AGE_WIDTH'(SETTLE_CLOCKS);
    assign source_b_next = running && !source_b;

    always_ff @(negedge clk or negedge enable)
        if (!enable) begin
            age <= '0;
            started <= 1'b0;
            preset <= 1'b0;
            running <= 1'b0;
            source_b <= 1'b0;
            sampled_running <= 1'b0;
            trk_a <= 1'b0;
            trk_b <= 1'b0;
            sel_a <= 1'b0;
            sel_b <= 1'b0;
            lift_a <= 1'b0;
            lift_b <= 1'b0;
        end else if (awake) begin
            if (!running_next)
                age <= age + 1'b1;
            started <= 1'b1;
            preset <= !running_next;
            running <= running_next;
            source_b <= source_b_next;
            sampled_running <= running;
            trk_a <= running_next && source_b_next;
            trk_b <= running_next && !source_b_next;
            sel_a <= running_next && !source_b_next;
            sel_b <= running_next && source_b_next;
            lift_a <= running_next && !source_b_next;
            lift_b <= running_next && source_b_next;
        end

    // started only rises on a falling edge, after clk has gone low, so the gate cannot
    // glitch; it equals awake && !clk
    assign lclk = started && !clk;

    // latch decision
    // q is sampled on the falling edge and held by the latch for the whole clock. A decision
    // is tested when the loop ran for the clock before its sample, so the first is hold B's
    // value at the end of its first track
    logic decision;
    logic tested;
    logic take;

    always_ff @(posedge clk or negedge enable)
        if (!enable) begin
            decision <= 1'b0;
            tested <= 1'b0;
        end else begin
            if (sampled_running)
                decision <= q;
            tested <= sampled_running;
        end

    assign take = tested && !fail;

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

    // lag repetition counts
    // recent[lag] is the decision lag samples back, known[lag] says that it was tested, and
    // lag_run[lag] counts the decisions in a row that equal it
    logic [MAX_LAG:1] recent;
    logic [MAX_LAG:1] known;
    logic [RUN_WIDTH-1:0] lag_run [1:MAX_LAG];
    logic [RUN_WIDTH-1:0] lag_next [1:MAX_LAG];
    logic [MAX_LAG:1] lag_hit;

    always_comb
        for (int lag = 1; lag <= MAX_LAG; lag++) begin
            lag_next[lag] = known[lag] && decision == recent[lag] ? lag_run[lag] + 1'b1 : '0;
            lag_hit[lag] = lag_next[lag] >= RUN_WIDTH'(RCT_CUTOFF);
        end

    always_ff @(posedge clk or negedge enable)
        if (!enable) begin
            recent <= '0;
            known <= '0;
            for (int lag = 1; lag <= MAX_LAG; lag++)
                lag_run[lag] <= '0;
        end else if (take) begin
            recent <= {recent[MAX_LAG-1:1], decision};
            known <= {known[MAX_LAG-1:1], 1'b1};
            for (int lag = 1; lag <= MAX_LAG; lag++)
                lag_run[lag] <= lag_next[lag];
        end

    // verdict
    // any failure clears ready on the edge that raises fail, and bit follows ready
    logic fault;
    logic ready_next;

    assign fault = take && (repeat_hit || proportion_hit || |lag_hit);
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
