// Wake sequencer that orders frostamp's power-up, precharge release and ready flag.
`timescale 1ns / 1ps

// At 50 MHz the precharge lasts 100 ns and ready follows pd's fall by 720 ns. phi1e's first fall
// then comes at least 100 ns after sum has recovered from a sleep with the output drifted to a
// rail, with mismatch at ss_cold included, since an error left on sum at that edge is frozen on
// Cs for the whole wake conversion.
module frostamp_seq #(
    parameter int PRE_CYCLES   = 5,   // pd fall to pre fall
    parameter int READY_CYCLES = 36   // pd fall to ready rise
) (
    input  logic clk,
    input  logic rst_n,
    input  logic wake,
    output logic pd,
    output logic pre,
    output logic ready
);

    localparam int COUNT_BITS = $clog2(READY_CYCLES + 1);

    logic                  wake_meta;
    logic                  wake_sync;
    logic                  stopping;   // ready is cleared, pd and pre follow on the next edge
    logic [COUNT_BITS-1:0] count;      // cycles since pd fell, held at READY_CYCLES - 1

    // SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            wake_meta <= 1'b0;
            wake_sync <= 1'b0;
        end else begin
            wake_meta <= wake;
            wake_sync <= wake_meta;
        end

    // SEQUENCE
    // Sleep always takes two edges, even if wake returns in between, so that every wake
    // starts from power-down with a full precharge count.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            pd       <= 1'b1;
            pre      <= 1'b1;
            ready    <= 1'b0;
            stopping <= 1'b0;
            count    <= '0;
        end else if (pd) begin
            count <= '0;
            if (wake_sync)
                pd <= 1'b0;
        end else if (stopping) begin
            pd       <= 1'b1;
            pre      <= 1'b1;
            stopping <= 1'b0;
        end else if (!wake_sync) begin
            ready    <= 1'b0;
            stopping <= 1'b1;
        end else begin
            if (count != COUNT_BITS'(READY_CYCLES - 1))
                count <= count + 1'b1;
            if (count >= COUNT_BITS'(PRE_CYCLES - 1))
                pre <= 1'b0;
            if (count >= COUNT_BITS'(READY_CYCLES - 1))
                ready <= 1'b1;
        end

endmodule
