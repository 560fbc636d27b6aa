`timescale 1ns / 1ps

module frostamp_wake_logic #(
    parameter int AMP_HALVES    = 400,  // phi2 high, in half clock cycles (4 us at 50 MHz)
    parameter int PERIOD_HALVES = 500   // one conversion, reset and amplification
) (
    input  logic clk,
    input  logic rst_n,
    input  logic wake,
    output logic pd,
    output logic pre,
    output logic ready,
    output logic phi1e,
    output logic phi1,
    output logic phi2
);

    int half;  // half cycles since the conversion started

    frostamp_seq seq (
        .clk  (clk),
        .rst_n(rst_n),
        .wake (wake),
        .pd   (pd),
        .pre  (pre),
        .ready(ready)
    );

    // PHASES
    // The phases move only on clock edges, so that every edge leaves Icarus on an input event
    // of d_cosim; edges from Verilog delays alone can reach ngspice late. Successive phase edges
    // are half a cycle (10 ns) apart. At sleep entry phi2 falls with ready, and phi1 and phi1e
    // rise together half a cycle later, so the phases are in their sleep state 10 ns before pd
    // rises.
    always @(posedge clk or negedge clk or negedge rst_n)
        if (!rst_n) begin
            phi1e <= 1'b1;
            phi1  <= 1'b1;
            phi2  <= 1'b0;
            half  <= 0;
        end else if (!ready || (clk && !seq.wake_sync)) begin
            // on a rising edge that clears ready, pd follows one cycle later
            half <= 0;
            if (phi2)
                phi2 <= 1'b0;
            else begin
                phi1  <= 1'b1;
                phi1e <= 1'b1;
            end
        end else begin
            half <= (half == PERIOD_HALVES - 1) ? 0 : half + 1;
            if (half == 0)
                phi1e <= 1'b0;
            else if (half == 1)
                phi1 <= 1'b0;
            else if (half == 2)
                phi2 <= 1'b1;
            else if (half == AMP_HALVES + 2)
                phi2 <= 1'b0;
            else if (half == AMP_HALVES + 3)
                phi1 <= 1'b1;
            else if (half == AMP_HALVES + 4)
                phi1e <= 1'b1;
        end

endmodule
