// Register port: control, manual band, pump trim, status and last count

`timescale 1ns / 1ps

module regs (
    input  logic       clk_div,
    input  logic       rst_n,

    input  logic       reg_sel,
    input  logic       reg_we,
    input  logic [3:0] reg_addr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [7:0] reg_wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [7:0] reg_rdata,

    input  logic       locked,
    input  logic       ref_lost,
    input  logic       freq_err,
    input  logic       cal_fail,
    input  logic [3:0] band,
    input  logic [7:0] count,

    output logic       enable,
    output logic       manual_enable,
    output logic       start_locked,
    output logic       hold_enable,
    output logic [3:0] manual_band,
    output logic [1:0] icp_trim,
    output logic       restart
);

    localparam logic [3:0] ADDR_CTRL   = 4'h0;
    localparam logic [3:0] ADDR_BAND   = 4'h1;
    localparam logic [3:0] ADDR_TRIM   = 4'h2;
    localparam logic [3:0] ADDR_STATUS = 4'h3;
    localparam logic [3:0] ADDR_COUNT  = 4'h4;

    localparam logic [1:0] TRIM_NOMINAL = 2'b01;

    logic       write;
    logic [3:0] ctrl;
    logic       trim_override;
    logic [1:0] trim_value;

    assign write = reg_sel && reg_we;

    assign enable        = ctrl[0];
    assign manual_enable = ctrl[1];
    assign start_locked  = ctrl[2];
    assign hold_enable   = ctrl[3];

    // Writes
    // A change of the mode bits, or of the manual band while it is in use, restarts
    // the sequencer. The sequencer takes the restart only outside a bank change.
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            ctrl          <= 4'b1001;
            manual_band   <= 4'b1000;
            trim_override <= 1'b0;
            trim_value    <= TRIM_NOMINAL;
            restart       <= 1'b0;
        end else begin
            restart <= 1'b0;
            if (write) begin
                case (reg_addr)
                    ADDR_CTRL: begin
                        ctrl    <= reg_wdata[3:0];
                        restart <= reg_wdata[2:0] != ctrl[2:0];
                    end
                    ADDR_BAND: begin
                        manual_band <= reg_wdata[3:0];
                        restart     <= manual_enable && (reg_wdata[3:0] != manual_band);
                    end
                    ADDR_TRIM: begin
                        trim_override <= reg_wdata[2];
                        trim_value    <= reg_wdata[1:0];
                    end
                    default: ;
                endcase
            end
        end
    end

    // Pump trim
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            icp_trim <= TRIM_NOMINAL;
        end else begin
            icp_trim <= trim_override ? trim_value : TRIM_NOMINAL;
        end
    end

    // Read data, one cycle after the address
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata <= 8'h00;
        end else begin
            case (reg_addr)
                ADDR_CTRL:   reg_rdata <= {4'h0, ctrl};
                ADDR_BAND:   reg_rdata <= {4'h0, manual_band};
                ADDR_TRIM:   reg_rdata <= {5'h00, trim_override, trim_value};
                ADDR_STATUS: reg_rdata <= {band, cal_fail, freq_err, ref_lost, locked};
                ADDR_COUNT:  reg_rdata <= count;
                default:     reg_rdata <= 8'h00;
            endcase
        end
    end

endmodule
