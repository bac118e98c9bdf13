// Reference monitor. A toggle at ref/4 is launched on the falling edge of ref and sampled
// on both edges of clk_div, which gives one sample every half logic cycle. Two trackers, one
// on each edge of clk_div, count how many consecutive samples have shown the same level and
// flag a missing reference when that run reaches three steps. Each flag clears after 16
// cycles of its own clock without a long run, and ref_lost is the OR of the two flags.

`timescale 1ns / 1ps

module ref_monitor (
    input  logic clk_div,
    input  logic rst_n,
    input  logic ref_clk,
    input  logic ref_rst_n,
    output logic ref_lost
);

    localparam logic [2:0] LOST_RUN     = 3'd3;
    localparam logic [4:0] RETURN_COUNT = 5'd16;

    logic [1:0] ref_divider;
    logic       toggle_rise;
    logic       toggle_fall;
    logic       last_rise;
    logic       last_fall;
    logic [2:0] run_rise;
    logic [2:0] run_fall;
    logic [2:0] run_rise_next;
    logic [2:0] run_fall_next;
    logic [4:0] present_rise;
    logic [4:0] present_fall;
    logic       lost_rise;
    logic       lost_fall;
    logic [2:0] startup_count;
    logic       started;

    // Reference-domain toggle
    // Launched on the falling edge of ref because in lock the rising edges of ref and
    // clk_div coincide. The falling edge sits a quarter logic cycle from both edges of
    // clk_div, so in lock neither synchroniser ever samples it switching.
    always_ff @(negedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            ref_divider <= 2'b00;
        end else begin
            ref_divider <= ref_divider + 2'b01;
        end
    end

    // Samples on both edges
    synchroniser #(.FALLING(1'b0)) sync_rise (
        .clk   (clk_div),
        .rst_n (rst_n),
        .d     (ref_divider[1]),
        .q     (toggle_rise)
    );

    synchroniser #(.FALLING(1'b1)) sync_fall (
        .clk   (clk_div),
        .rst_n (rst_n),
        .d     (ref_divider[1]),
        .q     (toggle_fall)
    );

    // Run of equal samples, two steps at a time
    // At either edge the three newest synchronised samples, in time order, are the other
    // edge's sample as it stood at this tracker's previous edge, this edge's own sample and
    // the other edge's current sample. Reading the other edge across a half cycle lets every
    // sample be judged three half cycles after it was taken instead of four.
    function automatic logic [2:0] run_next(input logic previous, input logic older,
                                            input logic newer, input logic [2:0] run);
        if (newer != older) begin
            return 3'd0;
        end else if (older != previous) begin
            return 3'd1;
        end else if (run >= 3'd6) begin
            return 3'd7;
        end else begin
            return run + 3'd2;
        end
    endfunction

    assign run_rise_next = run_next(last_fall, toggle_rise, toggle_fall, run_rise);
    assign run_fall_next = run_next(last_rise, toggle_fall, toggle_rise, run_fall);

    // Start-up hold
    // The toggle starts only a few cycles after the reset release, because the reference
    // domain leaves reset through its own synchroniser. The runs are held at zero for the
    // first 8 logic cycles so that this delay never reads as a missing reference.
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            startup_count <= 3'd0;
            started       <= 1'b0;
        end else if (!started) begin
            startup_count <= startup_count + 3'd1;
            started       <= (startup_count == 3'd7);
        end
    end

    // Rising-edge tracker
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            last_fall    <= 1'b0;
            run_rise     <= 3'd0;
            lost_rise    <= 1'b0;
            present_rise <= 5'd0;
        end else begin
            last_fall <= toggle_fall;
            run_rise  <= started ? run_rise_next : 3'd0;
            if (started && run_rise_next >= LOST_RUN) begin
                lost_rise    <= 1'b1;
                present_rise <= 5'd0;
            end else if (present_rise == RETURN_COUNT - 5'd1) begin
                lost_rise    <= 1'b0;
            end else begin
                present_rise <= present_rise + 5'd1;
            end
        end
    end

    // Falling-edge tracker
    always_ff @(negedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            last_rise    <= 1'b0;
            run_fall     <= 3'd0;
            lost_fall    <= 1'b0;
            present_fall <= 5'd0;
        end else begin
            last_rise <= toggle_rise;
            run_fall  <= started ? run_fall_next : 3'd0;
            if (started && run_fall_next >= LOST_RUN) begin
                lost_fall    <= 1'b1;
                present_fall <= 5'd0;
            end else if (present_fall == RETURN_COUNT - 5'd1) begin
                lost_fall    <= 1'b0;
            end else begin
                present_fall <= present_fall + 5'd1;
            end
        end
    end

    assign ref_lost = lost_rise || lost_fall;

endmodule
