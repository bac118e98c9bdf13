// Two-flop synchroniser on the rising or the falling edge of its clock

`timescale 1ns / 1ps

module synchroniser #(
    parameter bit FALLING     = 1'b0,
    parameter bit RESET_VALUE = 1'b0
) (
    input  logic clk,
    input  logic rst_n,
    input  logic d,
    output logic q
);

    logic first;

    if (FALLING) begin : gen_falling
        always_ff @(negedge clk or negedge rst_n) begin
            if (!rst_n) begin
                first <= RESET_VALUE;
                q     <= RESET_VALUE;
            end else begin
                first <= d;
                q     <= first;
            end
        end
    end else begin : gen_rising
        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                first <= RESET_VALUE;
                q     <= RESET_VALUE;
            end else begin
                first <= d;
                q     <= first;
            end
        end
    end

endmodule
