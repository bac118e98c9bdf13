// Start-up and supervision sequencer. It runs the band search with cal at vmid, closes the
// loop, waits for phase lock, opens the output gate and then watches phase, frequency and
// the reference. Every band change sets the new drain/source word first and the gate word
// 5 cycles later, the gates that fall one cycle before the gates that rise.

`timescale 1ns / 1ps

module sequencer (
    input  logic       clk_div,
    input  logic       rst_n,

    // Registers
    input  logic       enable,
    input  logic       manual_enable,
    input  logic       start_locked,
    input  logic       hold_enable,
    input  logic [3:0] manual_band,
    input  logic       restart,

    // Reference, lock and search
    input  logic       ref_lost,
    input  logic       phase_locked,
    input  logic       phase_slip,
    input  logic       freq_fault,
    input  logic       window_done,
    input  logic [3:0] next_band,
    input  logic [1:0] next_cal,
    input  logic       next_long,
    input  logic       search_done,
    input  logic       check_failed,

    output logic       search_init,
    output logic       search_mode,
    output logic       window_start,
    output logic       window_long,
    output logic       window_abort,
    output logic       lock_arm,
    output logic       watch,

    // Analog controls and flags
    output logic [3:0] band_g,
    output logic [3:0] band_ds,
    output logic [1:0] cal,
    output logic       cp_en,
    output logic       hold_arm,
    output logic       out_en,
    output logic       locked,
    output logic       freq_err,
    output logic       cal_fail
);

    localparam logic [5:0]  DS_LEAD      = 6'd5;
    localparam logic [5:0]  SETTLE_WAIT  = 6'd60;
    localparam logic [5:0]  CAL_WAIT     = 6'd32;

    // The window request toggles three cycles after a wait ends, so both waits are loaded
    // three short. The request then leaves exactly 60 or 32 cycles after the change.
    localparam logic [5:0]  REQUEST_DELAY = 6'd3;
    localparam logic [11:0] LOCK_TIMEOUT = 12'd2500;

    localparam logic [1:0] CAL_PUMP = 2'b00;
    localparam logic [1:0] CAL_VMID = 2'b01;

    typedef enum logic [3:0] {
        IDLE,
        START,
        INIT,
        PLAN,
        MOVE,
        GATE,
        RISE,
        SETTLE,
        COUNT,
        CLOSE,
        LOCK_WAIT,
        FORCE,
        WATCH,
        HOLD,
        RELOCK,
        REF_WAIT
    } state_t;

    state_t      state;
    state_t      after;
    logic [3:0]  target;
    logic [1:0]  move_cal;
    logic [5:0]  wait_count;
    logic        cal_moved;
    logic [11:0] lock_timer;
    logic        forced_done;
    logic        restart_pending;
    logic        restart_now;
    logic        bank_busy;

    assign lock_arm    = (state == LOCK_WAIT) || (state == RELOCK);
    assign watch       = (state == WATCH);
    assign bank_busy   = (state == GATE) || (state == RISE);
    assign restart_now = restart || restart_pending;

    // Entry into lock
    task automatic enter_lock();
        locked       <= 1'b1;
        out_en       <= 1'b1;
        hold_arm     <= hold_enable;
        freq_err     <= 1'b0;
        window_long  <= 1'b1;
        window_start <= 1'b1;
        state        <= WATCH;
    endtask

    // Wait for phase lock, with its timeout
    task automatic wait_for_lock();
        if (phase_locked) begin
            enter_lock();
        end else if (lock_timer == LOCK_TIMEOUT - 12'd1) begin
            freq_err <= 1'b1;
            state    <= START;
        end else begin
            lock_timer <= lock_timer + 12'd1;
        end
    endtask

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            state           <= START;
            after           <= COUNT;
            target          <= 4'b1000;
            move_cal        <= CAL_VMID;
            wait_count      <= 6'd0;
            cal_moved       <= 1'b0;
            lock_timer      <= 12'd0;
            forced_done     <= 1'b0;
            restart_pending <= 1'b0;
            search_init     <= 1'b0;
            search_mode     <= 1'b0;
            window_start    <= 1'b0;
            window_long     <= 1'b0;
            window_abort    <= 1'b0;
            band_g          <= 4'b1000;
            band_ds         <= 4'b1000;
            cal             <= CAL_VMID;
            cp_en           <= 1'b0;
            hold_arm        <= 1'b0;
            out_en          <= 1'b0;
            locked          <= 1'b0;
            freq_err        <= 1'b0;
            cal_fail        <= 1'b0;
        end else begin
            search_init  <= 1'b0;
            window_start <= 1'b0;
            window_abort <= 1'b0;
            if (restart) begin
                forced_done <= 1'b0;
            end

            // Register restart or disable
            // A bank change in progress is finished first, so the gate word always
            // follows its drain/source word.
            if (!bank_busy && (!enable || restart_now)) begin
                restart_pending <= 1'b0;
                out_en          <= 1'b0;
                locked          <= 1'b0;
                hold_arm        <= 1'b0;
                search_mode     <= 1'b0;
                window_abort    <= 1'b1;
                if (enable) begin
                    state <= START;
                end else begin
                    cal   <= CAL_VMID;
                    cp_en <= 1'b0;
                    state <= IDLE;
                end
            end else begin
                if (restart) begin
                    restart_pending <= 1'b1;
                end

                case (state)

                    IDLE: begin
                        state <= START;
                    end

                    // Choose the path
                    START: begin
                        out_en   <= 1'b0;
                        locked   <= 1'b0;
                        hold_arm <= 1'b0;
                        cal_fail <= 1'b0;
                        if (manual_enable && start_locked && !forced_done) begin
                            forced_done <= 1'b1;
                            search_mode <= 1'b0;
                            target      <= manual_band;
                            move_cal    <= cal;
                            after       <= FORCE;
                            state       <= MOVE;
                        end else begin
                            cal       <= CAL_VMID;
                            cp_en     <= 1'b0;
                            cal_moved <= 1'b1;
                            if (manual_enable) begin
                                search_mode <= 1'b0;
                                target      <= manual_band;
                                move_cal    <= CAL_VMID;
                                after       <= CLOSE;
                                state       <= MOVE;
                            end else begin
                                search_init <= 1'b1;
                                search_mode <= 1'b1;
                                state       <= INIT;
                            end
                        end
                    end

                    INIT: begin
                        state <= PLAN;
                    end

                    // Next search trial
                    PLAN: begin
                        target      <= next_band;
                        move_cal    <= next_cal;
                        window_long <= next_long;
                        after       <= COUNT;
                        state       <= MOVE;
                    end

                    // Bank and cal change
                    MOVE: begin
                        if (move_cal != cal) begin
                            cal <= move_cal;
                        end
                        if (target != band_g) begin
                            band_ds    <= target;
                            wait_count <= DS_LEAD - 6'd1;
                            state      <= GATE;
                        end else begin
                            cal_moved  <= 1'b0;
                            wait_count <= (cal_moved || move_cal != cal) ? CAL_WAIT - REQUEST_DELAY : 6'd0;
                            if (after == FORCE) begin
                                state <= FORCE;
                            end else begin
                                state <= SETTLE;
                            end
                        end
                    end

                    // A cell turning on would otherwise overlap with a cell still turning
                    // off, and the sum of both capacitances took a fifth of the tank's
                    // amplitude at ss.
                    GATE: begin
                        if (wait_count == 6'd0) begin
                            band_g <= band_g & target;
                            state  <= RISE;
                        end else begin
                            wait_count <= wait_count - 6'd1;
                        end
                    end

                    // The settle wait covers a cal move made at the same time
                    RISE: begin
                        band_g     <= target;
                        cal_moved  <= 1'b0;
                        wait_count <= SETTLE_WAIT - REQUEST_DELAY;
                        if (after == FORCE) begin
                            state <= FORCE;
                        end else begin
                            state <= SETTLE;
                        end
                    end

                    // No window starts and the loop does not close without a reference
                    SETTLE: begin
                        if (wait_count == 6'd0) begin
                            if (ref_lost) begin
                                state <= REF_WAIT;
                            end else begin
                                window_start <= (after == COUNT);
                                state        <= after;
                            end
                        end else begin
                            wait_count <= wait_count - 6'd1;
                        end
                    end

                    // Search window
                    COUNT: begin
                        if (ref_lost) begin
                            window_abort <= 1'b1;
                            state        <= REF_WAIT;
                        end else if (window_done) begin
                            if (search_done) begin
                                cal_fail <= check_failed;
                                target   <= next_band;
                                move_cal <= cal;
                                after    <= CLOSE;
                                state    <= MOVE;
                            end else begin
                                state <= PLAN;
                            end
                        end
                    end

                    // Close the loop
                    CLOSE: begin
                        search_mode <= 1'b0;
                        cal         <= CAL_PUMP;
                        cp_en       <= 1'b1;
                        lock_timer  <= 12'd0;
                        state       <= LOCK_WAIT;
                    end

                    LOCK_WAIT: begin
                        if (ref_lost) begin
                            state <= REF_WAIT;
                        end else begin
                            wait_for_lock();
                        end
                    end

                    // Start in lock
                    FORCE: begin
                        cal   <= CAL_PUMP;
                        cp_en <= 1'b1;
                        enter_lock();
                    end

                    // In lock
                    WATCH: begin
                        hold_arm <= hold_enable;
                        if (ref_lost) begin
                            out_en       <= 1'b0;
                            locked       <= 1'b0;
                            window_abort <= 1'b1;
                            state        <= HOLD;
                        end else if (phase_slip || freq_fault) begin
                            out_en       <= 1'b0;
                            locked       <= 1'b0;
                            hold_arm     <= 1'b0;
                            freq_err     <= freq_err || freq_fault;
                            window_abort <= 1'b1;
                            state        <= START;
                        end else if (window_done) begin
                            window_start <= 1'b1;
                        end
                    end

                    // Holdover
                    // vctrl is held with cal at 00 and the pump stopped by wide through
                    // hold_arm. hold_arm drops when the reference returns, because the
                    // returning edges have an arbitrary phase and the pump must pull it in.
                    HOLD: begin
                        if (ref_lost) begin
                            hold_arm <= hold_enable;
                        end else begin
                            hold_arm   <= 1'b0;
                            lock_timer <= 12'd0;
                            state      <= RELOCK;
                        end
                    end

                    RELOCK: begin
                        if (ref_lost) begin
                            hold_arm <= hold_enable;
                            state    <= HOLD;
                        end else begin
                            wait_for_lock();
                        end
                    end

                    // Reference missing outside lock
                    REF_WAIT: begin
                        cal      <= CAL_VMID;
                        cp_en    <= 1'b0;
                        out_en   <= 1'b0;
                        locked   <= 1'b0;
                        hold_arm <= 1'b0;
                        if (!ref_lost) begin
                            state <= START;
                        end
                    end

                    default: state <= START;
                endcase
            end
        end
    end

endmodule
