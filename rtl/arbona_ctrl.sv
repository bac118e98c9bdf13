// Arbona controller. It runs on clk_div from the divider chain, which is running before
// reset is released, and keeps a small reference-domain part on the falling edge of ref
// for its count window and its reference monitor. rst_n is asserted asynchronously and
// released through a synchroniser in each of the two domains.

`timescale 1ns / 1ps

module arbona_ctrl (
    input  logic       clk_div,
    input  logic       rst_n,
    input  logic       \ref ,
    input  logic       wide_seen,
    input  logic       reg_sel,
    input  logic       reg_we,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    output logic [3:0] band_g,
    output logic [3:0] band_ds,
    output logic [1:0] cal,
    output logic       cp_en,
    output logic       hold_arm,
    output logic [1:0] icp_trim,
    output logic       out_en,
    output logic       wide_clr,
    output logic       locked,
    output logic       ref_lost,
    output logic       freq_err,
    output logic       cal_fail
);

    logic        logic_rst_n;
    logic        ref_rst_n;

    logic        enable;
    logic        manual_enable;
    logic        start_locked;
    logic        hold_enable;
    logic [3:0]  manual_band;
    logic        restart;

    logic        window_start;
    logic        window_long;
    logic        window_abort;
    logic        window_done;
    logic [10:0] window_count;

    logic        search_init;
    logic        search_mode;
    logic [3:0]  next_band;
    logic [1:0]  next_cal;
    logic        next_long;
    logic        search_done;
    logic        check_failed;

    logic        lock_arm;
    logic        watch;
    logic        phase_locked;
    logic        phase_slip;
    logic        freq_fault;

    // Reset release
    synchroniser #(.FALLING(1'b0)) reset_logic (
        .clk   (clk_div),
        .rst_n (rst_n),
        .d     (1'b1),
        .q     (logic_rst_n)
    );

    synchroniser #(.FALLING(1'b1)) reset_ref (
        .clk   (\ref ),
        .rst_n (rst_n),
        .d     (1'b1),
        .q     (ref_rst_n)
    );

    regs registers (
        .clk_div       (clk_div),
        .rst_n         (logic_rst_n),
        .reg_sel       (reg_sel),
        .reg_we        (reg_we),
        .reg_addr      (reg_addr),
        .reg_wdata     (reg_wdata),
        .reg_rdata     (reg_rdata),
        .locked        (locked),
        .ref_lost      (ref_lost),
        .freq_err      (freq_err),
        .cal_fail      (cal_fail),
        .band          (band_g),
        .count         (window_count[7:0]),
        .enable        (enable),
        .manual_enable (manual_enable),
        .start_locked  (start_locked),
        .hold_enable   (hold_enable),
        .manual_band   (manual_band),
        .icp_trim      (icp_trim),
        .restart       (restart)
    );

    ref_monitor monitor (
        .clk_div   (clk_div),
        .rst_n     (logic_rst_n),
        .ref_clk   (\ref ),
        .ref_rst_n (ref_rst_n),
        .ref_lost  (ref_lost)
    );

    band_search search (
        .clk_div       (clk_div),
        .rst_n         (logic_rst_n),
        .ref_clk       (\ref ),
        .ref_rst_n     (ref_rst_n),
        .window_start  (window_start),
        .window_long   (window_long),
        .window_abort  (window_abort),
        .window_done   (window_done),
        .window_count  (window_count),
        .search_init   (search_init),
        .search_enable (search_mode),
        .next_band     (next_band),
        .next_cal      (next_cal),
        .next_long     (next_long),
        .search_done   (search_done),
        .check_failed  (check_failed)
    );

    lock_detect detector (
        .clk_div      (clk_div),
        .rst_n        (logic_rst_n),
        .wide_seen    (wide_seen),
        .ref_lost     (ref_lost),
        .lock_arm     (lock_arm),
        .watch        (watch),
        .window_done  (window_done),
        .window_count (window_count),
        .wide_clr     (wide_clr),
        .phase_locked (phase_locked),
        .phase_slip   (phase_slip),
        .freq_fault   (freq_fault)
    );

    sequencer control (
        .clk_div       (clk_div),
        .rst_n         (logic_rst_n),
        .enable        (enable),
        .manual_enable (manual_enable),
        .start_locked  (start_locked),
        .hold_enable   (hold_enable),
        .manual_band   (manual_band),
        .restart       (restart),
        .ref_lost      (ref_lost),
        .phase_locked  (phase_locked),
        .phase_slip    (phase_slip),
        .freq_fault    (freq_fault),
        .window_done   (window_done),
        .next_band     (next_band),
        .next_cal      (next_cal),
        .next_long     (next_long),
        .search_done   (search_done),
        .check_failed  (check_failed),
        .search_init   (search_init),
        .search_mode   (search_mode),
        .window_start  (window_start),
        .window_long   (window_long),
        .window_abort  (window_abort),
        .lock_arm      (lock_arm),
        .watch         (watch),
        .band_g        (band_g),
        .band_ds       (band_ds),
        .cal           (cal),
        .cp_en         (cp_en),
        .hold_arm      (hold_arm),
        .out_en        (out_en),
        .locked        (locked),
        .freq_err      (freq_err),
        .cal_fail      (cal_fail)
    );

endmodule
