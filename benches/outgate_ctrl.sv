// Bench wrapper of arbona_ctrl for the outgate bench, with one input and one output vector for d_cosim.
// The controller is reset and put in lock by register writes on a fast bench clock in the first
// picoseconds, then takes clk_div and ref from the analog side. Until that handover the analog side
// sees the start-in-lock word, so the oscillator starts in its band with the gate open.

`timescale 1ns / 1ps

module outgate_ctrl #(
    parameter int BAND              = 7,
    parameter int HANDOVER_PS       = 12000,
    parameter int SWITCH_BAND       = -1,
    parameter int TOGGLES           = 0,
    parameter int TOGGLE_START_PS   = 4000,
    parameter int TOGGLE_SPACING_PS = 4000,
    parameter int PHASE_STEP_FS     = 31250,
    parameter bit GATE_HELD_OPEN    = 1'b0
) (
    input  logic [2:0]  analog_in,
    output logic [17:0] to_analog
);

    localparam int PREAMBLE_CYCLES = 40;
    localparam int RESET_CYCLES    = 2;
    localparam int BAND_WRITE      = 5;
    localparam int CTRL_WRITE      = 6;
    localparam int SWITCH_WRITE    = PREAMBLE_CYCLES - 6;

    localparam logic [3:0] ADDR_CTRL = 4'h0;
    localparam logic [3:0] ADDR_BAND = 4'h1;

    // enable, manual band, start in lock, hold_arm enable
    localparam logic [7:0] CTRL_LOCK = 8'h0f;

    logic       clk_div;
    logic       ref_in;
    logic       wide_seen_in;
    logic       fast_clk;
    logic       fast_ref;
    logic       analog;
    logic       clk;
    logic       ctrl_ref;
    logic       ctrl_wide_seen;

    logic       rst_n;
    logic       reg_sel;
    logic       reg_we;
    logic [3:0] reg_addr;
    logic [7:0] reg_wdata;
    logic [7:0] reg_rdata;
    int         cycle;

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

    logic [3:0]  start_ds;
    logic [17:0] start_word;
    logic [17:0] run_word;
    logic        bench_enable;

    assign {clk_div, ref_in, wide_seen_in} = analog_in;

    assign clk            = analog ? clk_div : fast_clk;
    assign ctrl_ref       = analog ? ref_in : fast_ref;
    assign ctrl_wide_seen = analog ? wide_seen_in : 1'b0;

    arbona_ctrl controller (
        .clk_div   (clk),
        .rst_n     (rst_n),
        .\ref      (ctrl_ref),
        .wide_seen (ctrl_wide_seen),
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

    // Start-in-lock word
    // The pump is held off until the handover, because the PFD may leave its operating point
    // with a flip-flop set and needs a pair of edges to clear itself.
    // d_cosim holds every output at 0 through the operating point, so the vector carries each
    // bit's change from its start value, and the bridge of a bit that starts at 1 inverts it.
    // A band switch run starts with the drain/source step already taken (see the handover).
    assign start_ds   = SWITCH_BAND >= 0 ? SWITCH_BAND[3:0] : BAND[3:0];
    assign start_word = {BAND[3:0], start_ds, 2'b00, 1'b0, 1'b1, 2'b01, 1'b1, 1'b0, 1'b0, 1'b1};
    assign run_word   = {band_g, band_ds, cal, cp_en, hold_arm, icp_trim, (out_en & bench_enable) | GATE_HELD_OPEN,
                         wide_clr, ref_lost, locked};
    assign to_analog  = analog ? run_word ^ start_word : 18'b0;

    // Fast preamble
    // Edges in the order they have in lock: clk_div and ref rise together, and ref falls a
    // quarter logic cycle after each clk_div edge. The preamble ends with both low, as the
    // analog side is at the handover.
    initial begin
        analog   = 1'b0;
        fast_clk = 1'b0;
        fast_ref = 1'b0;
        #0.001;
        repeat (PREAMBLE_CYCLES) begin
            fast_clk = 1'b1;
            fast_ref = 1'b1;
            #0.001 fast_ref = 1'b0;
            #0.001 fast_clk = 1'b0;
            fast_ref = 1'b1;
            #0.001 fast_ref = 1'b0;
            #0.001;
        end
    end

    // Handover
    // A band switch is written in the preamble early enough that the controller hands over
    // in its wait between the drain/source step and the gate step, with the output parked by
    // its restart. The analog side starts from that drain/source word, so the run begins one
    // or two logic cycles before the gate step instead of 80 ns before it.
    initial begin
        #(HANDOVER_PS / 1000.0);
        if ({band_g, band_ds, cal, cp_en, icp_trim, ref_lost} != {BAND[3:0], start_ds, 2'b00, 1'b1, 2'b01, 1'b0} ||
                {hold_arm, out_en, locked} != (SWITCH_BAND >= 0 ? 3'b000 : 3'b111))
            $display("outgate_ctrl: unexpected state at the handover: band_g %b band_ds %b cal %b cp_en %b hold_arm %b out_en %b locked %b",
                     band_g, band_ds, cal, cp_en, hold_arm, out_en, locked);
        else
            $display("outgate_ctrl: handover at %0.3f ns in band %0d", $realtime, BAND);
        analog       = 1'b1;
    end

    // Rising edges of the controller clock
    initial cycle = 0;
    always @(posedge clk) cycle <= cycle + 1;

    // Reset and register writes
    // Writes are set up on the falling edge before the rising edge that takes them.
    initial begin
        rst_n        = 1'b0;
        reg_sel      = 1'b0;
        reg_we       = 1'b0;
        reg_addr     = 4'h0;
        reg_wdata    = 8'h00;
    end

    always @(negedge clk) begin
        logic       write;
        logic [3:0] addr;
        logic [7:0] data;
        int         next;

        next  = cycle + 1;
        write = 1'b0;
        addr  = 4'h0;
        data  = 8'h00;
        if (cycle >= RESET_CYCLES)
            rst_n <= 1'b1;

        // preamble: manual band, then start in lock
        if (next == BAND_WRITE) begin
            write = 1'b1;
            addr  = ADDR_BAND;
            data  = 8'(BAND);
        end else if (next == CTRL_WRITE) begin
            write = 1'b1;
            addr  = ADDR_CTRL;
            data  = CTRL_LOCK;
        end

        // band switch with the controller's own sequence
        if (SWITCH_BAND >= 0 && next == SWITCH_WRITE) begin
            write = 1'b1;
            addr  = ADDR_BAND;
            data  = 8'(SWITCH_BAND);
        end

        reg_sel   <= write;
        reg_we    <= write;
        reg_addr  <= addr;
        reg_wdata <= data;
    end

    // out_en toggles
    // The bench clears and sets the controller's out_en at TOGGLES arrival times after the
    // first analog clock edge, each a phase step later within the output period than the one
    // before, so the gate sees its enable fall and rise at every point of the period.
    initial begin
        bench_enable = 1'b1;
        if (TOGGLES > 0) begin
            wait (analog && clk_div);
            #(TOGGLE_START_PS / 1000.0);
            for (int index = 0; index < TOGGLES; index++) begin
                #(PHASE_STEP_FS / 1.0e6) bench_enable = 1'b0;
                #(TOGGLE_SPACING_PS / 2000.0) bench_enable = 1'b1;
                #(TOGGLE_SPACING_PS / 2000.0);
            end
        end
    end

endmodule
