`timescale 1ns / 1ps

module seq_tb #(
    parameter int PRE_CYCLES   = 5,   // the documented counts, which the design must have
    parameter int READY_CYCLES = 36,
    parameter bit SET_COUNTS   = 0    // 1 gives the design these counts instead
);

    localparam int HALF_PERIOD = 10;  // 50 MHz

    // The clock may stop on the sixth rising edge after wake falls. The sequencer needs four
    // (two synchroniser stages, ready, pd), a fifth when the first misses wake's fall, and one
    // is kept to spare.
    localparam int SLEEP_EDGES = 6;

    logic clk = 1'b0;
    logic rst_n;
    logic wake = 1'b0;
    logic pd, pre, ready;

    bit clock_running = 1'b0;
    int edge_count = 0;
    int failures = 0;
    int unknown_outputs = 0;

    // DEVICE UNDER TEST
    if (SET_COUNTS) begin : tuned
        frostamp_seq #(.PRE_CYCLES(PRE_CYCLES), .READY_CYCLES(READY_CYCLES)) dut (.*);
    end else begin : own
        frostamp_seq dut (.*);
    end

    // CLOCK
    // The clock stops low, so that stopping it never cuts a high phase short.
    always #HALF_PERIOD clk = clock_running ? !clk : 1'b0;

    // REPORTING
    task automatic fail(string what);
        failures++;
        if (failures <= 20)
            $display("FAIL at %0d ns, edge %0d: %s", $time, edge_count, what);
    endtask

    task automatic count_unknowns();
        logic [2:0] outputs = {pd, pre, ready};
        for (int index = 0; index < 3; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                unknown_outputs++;
    endtask

    task automatic check_reset_state(string when);
        count_unknowns();
        if ({pd, pre, ready} !== 3'b110)
            fail($sformatf("%s: pd pre ready = %b%b%b, not 110", when, pd, pre, ready));
    endtask

    // EXPECTATIONS
    // The bench samples wake at every edge like the two synchroniser stages, and counts edges
    // from the one at which it knows the synchronised wake rose.
    typedef enum {ASLEEP, AWAKE, LEAVING} state_t;
    state_t state;
    logic [1:0] samples;  // wake at the last edge and the one before
    int   awake_edges;
    logic expect_pd, expect_pre, expect_ready;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            samples = 2'b00;
            state = ASLEEP;
            {expect_pd, expect_pre, expect_ready} = 3'b110;
        end else begin
            case (state)
                ASLEEP:
                    if (samples[1]) begin
                        state = AWAKE;
                        awake_edges = 0;
                        expect_pd = 1'b0;
                    end
                AWAKE:
                    if (!samples[1]) begin
                        state = LEAVING;
                        expect_ready = 1'b0;
                    end else begin
                        awake_edges++;
                        if (awake_edges >= PRE_CYCLES)
                            expect_pre = 1'b0;
                        if (awake_edges >= READY_CYCLES)
                            expect_ready = 1'b1;
                    end
                LEAVING: begin
                    state = ASLEEP;
                    {expect_pd, expect_pre} = 2'b11;
                end
            endcase
            samples = {samples[0], wake};
        end

    always @(posedge clk) begin
        edge_count++;
        count_unknowns();
    end

    // CHECKS AT EVERY FALLING EDGE
    // Besides the expectation, the counts are measured from pd's own fall, and the order and
    // exclusion of the outputs are checked on their own.
    logic last_pd = 1'b1, last_pre = 1'b1, last_ready = 1'b0;
    int   pd_fall_edge = -1;
    int   pre_fall_edge = -1;
    int   pd_falls = 0;

    always @(negedge clk) begin
        count_unknowns();
        if ({pd, pre, ready} !== {expect_pd, expect_pre, expect_ready})
            fail($sformatf("pd pre ready = %b%b%b, expected %b%b%b", pd, pre, ready,
                           expect_pd, expect_pre, expect_ready));

        if (last_pd === 1'b1 && pd === 1'b0) begin
            pd_fall_edge = edge_count;
            pd_falls++;
        end
        if (last_pre === 1'b1 && pre === 1'b0) begin
            pre_fall_edge = edge_count;
            if (edge_count - pd_fall_edge != PRE_CYCLES)
                fail($sformatf("pre fell %0d edges after pd, not %0d", edge_count - pd_fall_edge, PRE_CYCLES));
        end
        if (last_ready === 1'b0 && ready === 1'b1) begin
            if (edge_count - pd_fall_edge != READY_CYCLES)
                fail($sformatf("ready rose %0d edges after pd fell, not %0d", edge_count - pd_fall_edge, READY_CYCLES));
            if (pre_fall_edge < pd_fall_edge || pre_fall_edge >= edge_count)
                fail("ready rose before pre fell");
        end
        if (ready === 1'b1 && (pd !== 1'b0 || pre !== 1'b0))
            fail("ready is high with pd or pre high");
        if (pre === 1'b0 && pd !== 1'b0)
            fail("pre is low with pd high");

        {last_pd, last_pre, last_ready} = {pd, pre, ready};
    end

    // RESET HAZARDS
    // A reset ends the sequence at once, so the order checks start again from the next pd fall.
    always @(negedge rst_n) begin
        {last_pd, last_pre, last_ready} = 3'b110;
        pd_fall_edge = -1;
        pre_fall_edge = -1;
    end

    // STIMULUS HELPERS
    // Inputs change a quarter period after a rising edge, away from every clock edge.
    task automatic edges(int count);
        repeat (count) @(posedge clk);
        #(HALF_PERIOD / 2);
    endtask

    task automatic wake_for(int samples_high, int samples_low);
        wake = 1'b1;
        edges(samples_high);
        wake = 1'b0;
        edges(samples_low);
    endtask

    // wake falls, and the clock stops on the last rising edge that the contract promises
    task automatic sleep_and_stop(string when);
        wake = 1'b0;
        repeat (SLEEP_EDGES) @(posedge clk);
        clock_running = 1'b0;
        #(40 * HALF_PERIOD);
        if ({pd, pre, ready} !== 3'b110)
            fail($sformatf("%s: pd pre ready = %b%b%b with the clock stopped, not 110", when, pd, pre, ready));
        clock_running = 1'b1;
        edges(2);
    endtask

    // SEQUENCES
    int falls_before;

    initial begin
        #1;
        if (PRE_CYCLES < 2 || READY_CYCLES < PRE_CYCLES + 2)
            $fatal(1, "PRE_CYCLES %0d and READY_CYCLES %0d leave no room for a wake that falls in the count",
                   PRE_CYCLES, READY_CYCLES);
        $display("PRE_CYCLES = %0d, READY_CYCLES = %0d", PRE_CYCLES, READY_CYCLES);

        // reset with the clock still stopped
        rst_n = 1'b0;
        #(HALF_PERIOD / 2);
        check_reset_state("reset without a clock");

        // clock runs in reset, then release
        clock_running = 1'b1;
        edges(3);
        rst_n = 1'b1;
        edges(3);
        check_reset_state("after reset with the clock running");

        // wake and sleep
        wake_for(READY_CYCLES + 6, 6);

        // wake falls before pre, then between pre and ready
        wake_for(PRE_CYCLES / 2, 6);
        wake_for((PRE_CYCLES + READY_CYCLES) / 2, 6);

        // wake again one cycle after sleep, and again once pd has risen
        wake_for(READY_CYCLES + 4, 1);
        wake_for(READY_CYCLES + 4, 3);
        wake_for(READY_CYCLES + 4, 6);

        // a short pulse across a rising edge is caught
        falls_before = pd_falls;
        @(posedge clk);
        #(2 * HALF_PERIOD - 3) wake = 1'b1;
        @(posedge clk);
        #3 wake = 1'b0;
        edges(8);
        if (pd_falls != falls_before + 1)
            fail("a pulse across a rising edge was not caught exactly once");

        // a short pulse between rising edges is missed
        falls_before = pd_falls;
        @(posedge clk);
        #4 wake = 1'b1;
        #8 wake = 1'b0;
        edges(8);
        if (pd_falls != falls_before)
            fail("a pulse between rising edges was caught");

        // reset while counting, and once ready is high
        wake = 1'b1;
        edges(2 + (PRE_CYCLES + READY_CYCLES) / 2);
        rst_n = 1'b0;
        #(HALF_PERIOD / 2) check_reset_state("reset asserted during the count");
        edges(2);
        rst_n = 1'b1;
        edges(READY_CYCLES + 6);
        rst_n = 1'b0;
        #(HALF_PERIOD / 2) check_reset_state("reset asserted with ready high");
        wake = 1'b0;
        edges(2);
        rst_n = 1'b1;
        edges(4);

        // clock stopped while asleep, wake rises before it restarts
        clock_running = 1'b0;
        #(20 * HALF_PERIOD) wake = 1'b1;
        #(20 * HALF_PERIOD);
        if ({pd, pre, ready} !== 3'b110)
            fail("outputs moved while the clock was stopped");
        clock_running = 1'b1;
        edges(READY_CYCLES + 6);
        wake = 1'b0;
        edges(6);

        // clock stopped on the last promised edge, with ready high and during the count
        wake = 1'b1;
        edges(READY_CYCLES + 6);
        sleep_and_stop("sleep with ready high");
        wake = 1'b1;
        edges(PRE_CYCLES + 3);
        sleep_and_stop("sleep during the count");

        // clock stopped again with wake low
        clock_running = 1'b0;
        #(40 * HALF_PERIOD);
        if ({pd, pre, ready} !== 3'b110)
            fail("outputs moved while the clock was stopped");
        clock_running = 1'b1;
        edges(6);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #1ms;
        $fatal(1, "the sequences did not end");
    end

endmodule
