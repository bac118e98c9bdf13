// Lock detector. The pfd's wide_seen latch is sampled once a logic cycle and cleared by
// wide_clr in the first half of every cycle. Lock is 64 clean cycles in a row while the
// sequencer waits for it, a slip is 8 cycles in a row with wide_seen and the reference
// present, and a frequency fault is two 512-cycle windows in a row more than 2 counts off.

`timescale 1ns / 1ps

module lock_detect (
    input  logic        clk_div,
    input  logic        rst_n,
    input  logic        wide_seen,
    input  logic        ref_lost,
    input  logic        lock_arm,
    input  logic        watch,
    input  logic        window_done,
    input  logic [10:0] window_count,
    output logic        wide_clr,
    output logic        phase_locked,
    output logic        phase_slip,
    output logic        freq_fault
);

    localparam int unsigned LOCK_CLEAN = 64;
    localparam int unsigned SLIP_RUN   = 8;
    localparam logic [10:0] FREQ_LOW   = 11'd510;
    localparam logic [10:0] FREQ_HIGH  = 11'd514;

    logic       clear_phase;
    logic       clear_follow;
    logic       wide_sample;
    logic [6:0] clean_count;
    logic [3:0] slip_count;
    logic       window_off;
    logic       last_off;

    // Latch clear
    // wide_clr is high from each rising edge of clk_div to the next falling edge. It is
    // made from two flops, one on each edge, so it has no glitch and needs no gated clock.
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            clear_phase <= 1'b0;
        end else begin
            clear_phase <= !clear_phase;
        end
    end

    always_ff @(negedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            clear_follow <= 1'b0;
        end else begin
            clear_follow <= clear_phase;
        end
    end

    assign wide_clr = clear_phase ^ clear_follow;

    // wide_seen can rise close to either edge of clk_div, because the fb edges that end
    // wide are the edges of clk_div, so it goes through a synchroniser.
    synchroniser #(.FALLING(1'b0)) sync_wide (
        .clk   (clk_div),
        .rst_n (rst_n),
        .d     (wide_seen),
        .q     (wide_sample)
    );

    // Clean cycles
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            clean_count <= 7'd0;
        end else if (!lock_arm || wide_sample) begin
            clean_count <= 7'd0;
        end else if (clean_count != 7'(LOCK_CLEAN)) begin
            clean_count <= clean_count + 7'd1;
        end
    end

    assign phase_locked = (clean_count == 7'(LOCK_CLEAN));

    // Slip cycles
    // The run clears while ref_lost is set, because a stopped reference also holds wide
    // high and must reach holdover rather than a new search.
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            slip_count <= 4'd0;
        end else if (!watch || !wide_sample || ref_lost) begin
            slip_count <= 4'd0;
        end else if (slip_count != 4'(SLIP_RUN)) begin
            slip_count <= slip_count + 4'd1;
        end
    end

    assign phase_slip = (slip_count == 4'(SLIP_RUN));

    // Frequency windows
    assign window_off = (window_count < FREQ_LOW) || (window_count > FREQ_HIGH);

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            last_off   <= 1'b0;
            freq_fault <= 1'b0;
        end else if (!watch) begin
            last_off   <= 1'b0;
            freq_fault <= 1'b0;
        end else if (window_done) begin
            last_off   <= window_off;
            freq_fault <= freq_fault || (last_off && window_off);
        end
    end

endmodule
