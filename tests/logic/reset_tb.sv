// Reset test: outputs of arbona_ctrl that are unknown after reset

`timescale 1ns / 1ps

module reset_tb;

    localparam int unsigned OUTPUTS = 13;
    localparam int unsigned RELEASED_CYCLES = 400;

    logic       clk_div = 1'b0;
    logic       rst_n = 1'b1;
    logic       ref_clock = 1'b0;
    logic       wide_seen = 1'b0;
    logic       reg_sel = 1'b0;
    logic       reg_we = 1'b0;
    logic [3:0] reg_addr = 4'h0;
    logic [7:0] reg_wdata = 8'h00;

    logic [7:0] reg_rdata;
    logic [3:0] band_g;
    logic [3:0] band_ds;
    logic [1:0] cal;
    logic       cp_en;
    logic       hold_arm;
    logic [1:0] icp_trim;
    logic       out_en;
    logic       wide_clr;
    logic       locked;
    logic       ref_lost;
    logic       freq_err;
    logic       cal_fail;

    logic [OUTPUTS-1:0] unknown = '0;
    logic               checking = 1'b0;
    int                 count;

    arbona_ctrl dut (
        .clk_div   (clk_div),
        .rst_n     (rst_n),
        .\ref      (ref_clock),
        .wide_seen (wide_seen),
        .reg_sel   (reg_sel),
        .reg_we    (reg_we),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_rdata (reg_rdata),
        .band_g    (band_g),
        .band_ds   (band_ds),
        .cal       (cal),
        .cp_en     (cp_en),
        .hold_arm  (hold_arm),
        .icp_trim  (icp_trim),
        .out_en    (out_en),
        .wide_clr  (wide_clr),
        .locked    (locked),
        .ref_lost  (ref_lost),
        .freq_err  (freq_err),
        .cal_fail  (cal_fail)
    );

    // Clocks, offset so that no edges coincide
    always #4.0 ref_clock = !ref_clock;

    initial begin
        #1.3;
        forever #8.0 clk_div = !clk_div;
    end

    // Unknown outputs, sampled on both clock edges
    always @(clk_div) begin
        if (checking) begin
            unknown <= unknown | {
                $isunknown(reg_rdata), $isunknown(band_g), $isunknown(band_ds),
                $isunknown(cal), $isunknown(cp_en), $isunknown(hold_arm),
                $isunknown(icp_trim), $isunknown(out_en), $isunknown(wide_clr),
                $isunknown(locked), $isunknown(ref_lost), $isunknown(freq_err),
                $isunknown(cal_fail)
            };
        end
    end

    initial begin
        repeat (4) @(posedge clk_div);
        rst_n = 1'b0;
        repeat (8) @(posedge clk_div);
        #5.0;
        rst_n = 1'b1;
        checking = 1'b1;
        repeat (RELEASED_CYCLES) @(posedge clk_div);
        checking = 1'b0;
        @(negedge clk_div);

        count = 0;
        for (int i = 0; i < OUTPUTS; i++) begin
            count += int'(unknown[i]);
        end
        $display("reset_outputs = %0d", OUTPUTS);
        $display("reset_unknowns = %0d", count);
        $finish;
    end

endmodule
