// Band search and its frequency counter. A window of 256 or 512 reference cycles is timed
// in the reference domain, and both edges of clk_div are counted while it is open, so a
// count equal to the window length means 4.000 GHz. The search sets the band bits MSB first
// on 256-cycle windows, then counts the band it ends on and its neighbour across 4.000 GHz
// on 512-cycle windows and keeps the nearer one, with a check at vhi or vlo at either end.

`timescale 1ns / 1ps

module band_search (
    input  logic        clk_div,
    input  logic        rst_n,
    input  logic        ref_clk,
    input  logic        ref_rst_n,

    // Window
    input  logic        window_start,
    input  logic        window_long,
    input  logic        window_abort,
    output logic        window_done,
    output logic [10:0] window_count,

    // Search
    input  logic        search_init,
    input  logic        search_enable,
    output logic [3:0]  next_band,
    output logic [1:0]  next_cal,
    output logic        next_long,
    output logic        search_done,
    output logic        check_failed
);

    localparam logic [10:0] SHORT_TARGET = 11'd256;
    localparam logic [10:0] LONG_TARGET  = 11'd512;

    localparam logic [1:0] CAL_VMID = 2'b01;
    localparam logic [1:0] CAL_VLO  = 2'b10;
    localparam logic [1:0] CAL_VHI  = 2'b11;

    // Reference-domain window gate

    logic       request_sync;
    logic       request_seen;
    logic       gate;
    logic       acknowledge;
    logic [8:0] remaining;

    logic       request;
    logic       long_select;

    // The request toggle crosses from clk_div into the reference domain through two flops
    // on the falling edge of ref. long_select was set with the toggle and has been steady
    // for two reference cycles when the toggle emerges, so it is sampled without a
    // synchroniser of its own.
    synchroniser #(.FALLING(1'b1)) sync_request (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     (request),
        .q     (request_sync)
    );

    // Gate of exactly 256 or 512 reference cycles
    // It is launched on the falling edge of ref, because in lock the rising edges of ref
    // and clk_div coincide and a gate edge there would meet a sampling edge.
    always_ff @(negedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            request_seen <= 1'b0;
            gate         <= 1'b0;
            acknowledge  <= 1'b0;
            remaining    <= 9'd0;
        end else if (gate) begin
            if (remaining == 9'd0) begin
                gate        <= 1'b0;
                acknowledge <= request_seen;
            end else begin
                remaining <= remaining - 9'd1;
            end
        end else if (request_sync != request_seen) begin
            request_seen <= request_sync;
            gate         <= 1'b1;
            remaining    <= long_select ? 9'd511 : 9'd255;
        end
    end

    // Gate into clk_div and both-edge count
    // The gate crosses into clk_div twice, through two flops on each edge, and each edge
    // counts while its own copy is high. The acknowledge toggle comes back the same way and
    // marks the end of the window, so a window cut by a missing reference is never read.
    // The falling-edge gate and count are copied on the rising edge before anything reads
    // them. The sum and the end of the window then come a logic cycle later, and the adder
    // and the search decisions behind it get a full cycle instead of half of one.

    logic        gate_rise;
    logic        gate_fall;
    logic        acknowledge_sync;
    logic [9:0]  count_rise;
    logic [9:0]  count_fall;
    logic        gate_fall_held;
    logic [9:0]  count_fall_held;
    logic [10:0] count_sum;
    logic        counter_clear;

    synchroniser #(.FALLING(1'b0)) sync_gate_rise (
        .clk   (clk_div),
        .rst_n (rst_n),
        .d     (gate),
        .q     (gate_rise)
    );

    synchroniser #(.FALLING(1'b1)) sync_gate_fall (
        .clk   (clk_div),
        .rst_n (rst_n),
        .d     (gate),
        .q     (gate_fall)
    );

    synchroniser #(.FALLING(1'b0)) sync_acknowledge (
        .clk   (clk_div),
        .rst_n (rst_n),
        .d     (acknowledge),
        .q     (acknowledge_sync)
    );

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            count_rise <= 10'd0;
        end else if (counter_clear) begin
            count_rise <= 10'd0;
        end else if (gate_rise && count_rise != 10'h3ff) begin
            count_rise <= count_rise + 10'd1;
        end
    end

    // counter_clear comes from the rising-edge domain, a half-cycle path
    always_ff @(negedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            count_fall <= 10'd0;
        end else if (counter_clear) begin
            count_fall <= 10'd0;
        end else if (gate_fall && count_fall != 10'h3ff) begin
            count_fall <= count_fall + 10'd1;
        end
    end

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            gate_fall_held  <= 1'b0;
            count_fall_held <= 10'd0;
        end else begin
            gate_fall_held  <= gate_fall;
            count_fall_held <= count_fall;
        end
    end

    assign count_sum = {1'b0, count_rise} + {1'b0, count_fall_held};

    // Window handshake
    // A new window waits until the previous one has ended in the reference domain and both
    // gate copies are low, so the tail of an aborted window is never counted as a new one.

    typedef enum logic [1:0] {
        WINDOW_IDLE,
        WINDOW_DRAIN,
        WINDOW_RUN
    } window_state_t;

    window_state_t window_state;
    logic          window_quiet;
    logic          window_end;

    assign window_quiet  = (acknowledge_sync == request) && !gate_rise && !gate_fall_held;
    assign window_end    = (window_state == WINDOW_RUN) && window_quiet && !window_abort;
    assign counter_clear = (window_state == WINDOW_DRAIN);

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            window_state <= WINDOW_IDLE;
            request      <= 1'b0;
            long_select  <= 1'b0;
            window_done  <= 1'b0;
            window_count <= 11'd0;
        end else begin
            window_done <= 1'b0;
            if (window_abort) begin
                window_state <= WINDOW_IDLE;
            end else begin
                case (window_state)
                    WINDOW_IDLE: begin
                        if (window_start) begin
                            long_select  <= window_long;
                            window_state <= WINDOW_DRAIN;
                        end
                    end
                    WINDOW_DRAIN: begin
                        if (window_quiet) begin
                            request      <= !request;
                            window_state <= WINDOW_RUN;
                        end
                    end
                    WINDOW_RUN: begin
                        if (window_quiet) begin
                            window_done  <= 1'b1;
                            window_count <= count_sum;
                            window_state <= WINDOW_IDLE;
                        end
                    end
                    default: window_state <= WINDOW_IDLE;
                endcase
            end
        end
    end

    // Search

    typedef enum logic [2:0] {
        STAGE_BINARY,
        STAGE_FIRST,
        STAGE_SECOND,
        STAGE_CHECK,
        STAGE_DONE
    } stage_t;

    stage_t      stage;
    logic [3:0]  trial;
    logic [1:0]  bit_index;
    logic        pair_above;
    logic        check_high;
    logic [3:0]  first_band;
    logic [10:0] first_count;

    logic        fast_short;
    logic [3:0]  bit_mask;
    logic [3:0]  kept;
    logic [10:0] first_error;
    logic [10:0] second_error;
    logic [3:0]  chosen_band;
    logic [10:0] chosen_count;
    logic        end_high;
    logic        end_low;

    function automatic logic [10:0] distance(input logic [10:0] value);
        return (value > LONG_TARGET) ? value - LONG_TARGET : LONG_TARGET - value;
    endfunction

    assign fast_short   = count_sum > SHORT_TARGET;
    assign bit_mask     = 4'b0001 << bit_index;
    assign kept         = fast_short ? trial : (trial & ~bit_mask);
    assign first_error  = distance(first_count);
    assign second_error = distance(count_sum);

    // Band kept by the final step
    // Ties keep the band already in the bank. The first count alone decides when band 15
    // is still fast and has no slower neighbour.
    always_comb begin
        if (stage == STAGE_SECOND && first_error < second_error) begin
            chosen_band  = first_band;
            chosen_count = first_count;
        end else begin
            chosen_band  = trial;
            chosen_count = count_sum;
        end
    end

    // Band 0 still slow at vmid is tried at vhi, band 15 still fast at vlo
    assign end_high = (chosen_band == 4'd0) && (chosen_count < LONG_TARGET);
    assign end_low  = (chosen_band == 4'd15) && (chosen_count > LONG_TARGET);

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            stage        <= STAGE_BINARY;
            trial        <= 4'b1000;
            bit_index    <= 2'd3;
            pair_above   <= 1'b0;
            check_high   <= 1'b0;
            first_band   <= 4'd0;
            first_count  <= 11'd0;
            check_failed <= 1'b0;
        end else if (search_init) begin
            stage        <= STAGE_BINARY;
            trial        <= 4'b1000;
            bit_index    <= 2'd3;
            check_failed <= 1'b0;
        end else if (search_enable && window_end) begin
            case (stage)

                // Binary steps on 256 cycles
                STAGE_BINARY: begin
                    if (bit_index != 2'd0) begin
                        trial     <= kept | (bit_mask >> 1);
                        bit_index <= bit_index - 2'd1;
                    end else begin
                        pair_above <= fast_short;
                        stage      <= STAGE_FIRST;
                    end
                end

                // Band in the bank on 512 cycles
                STAGE_FIRST: begin
                    first_band  <= trial;
                    first_count <= count_sum;
                    if (pair_above && trial == 4'd15) begin
                        check_high <= 1'b0;
                        if (end_low) begin
                            stage <= STAGE_CHECK;
                        end else begin
                            stage <= STAGE_DONE;
                        end
                    end else begin
                        trial <= pair_above ? trial + 4'd1 : trial - 4'd1;
                        stage <= STAGE_SECOND;
                    end
                end

                // Neighbour across 4.000 GHz
                STAGE_SECOND: begin
                    trial      <= chosen_band;
                    check_high <= end_high;
                    if (end_high || end_low) begin
                        stage <= STAGE_CHECK;
                    end else begin
                        stage <= STAGE_DONE;
                    end
                end

                // End band at vhi or vlo
                STAGE_CHECK: begin
                    check_failed <= check_high ? (count_sum < LONG_TARGET)
                                               : (count_sum > LONG_TARGET);
                    stage        <= STAGE_DONE;
                end

                default: ;
            endcase
        end
    end

    assign next_band   = trial;
    assign next_long   = (stage != STAGE_BINARY);
    assign next_cal    = (stage != STAGE_CHECK) ? CAL_VMID : (check_high ? CAL_VHI : CAL_VLO);
    assign search_done = (stage == STAGE_DONE);

endmodule
