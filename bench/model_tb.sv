`timescale 1ns / 1ps

module frostamp_model_tb #(
    parameter real   gb_hz                   = 15.8e6,
    parameter real   slew_v_per_s            = 8.0e6,
    parameter real   slew_fall_v_per_s       = 0.0,
    parameter real   a0                      = 15000.0,
    parameter real   a_pre                   = 16.0,
    parameter real   gb_pre_hz               = 3.3e6,
    parameter real   vos_v                   = 0.0,
    parameter real   vos_pre_v               = 0.0,
    parameter real   vos_switch_v            = 0.0,
    parameter real   t_bias_ns               = 10.0,
    parameter real   t_bias_cold_ns          = 1000.0,
    parameter real   t_copy_ns               = 0.0,
    parameter real   bias_precharge_ns       = 100.0,
    parameter real   cs_pf                   = 4.0,
    parameter real   cf_pf                   = 1.0,
    parameter real   cin_pf                  = 0.45,
    parameter real   tau_amp_ns              = 0.0,
    parameter real   slew_reset_rise_v_per_s = 0.0,
    parameter real   slew_reset_fall_v_per_s = 0.0,
    parameter real   tau_reset_rise_ns       = 0.0,
    parameter real   tau_reset_fall_ns       = 0.0,
    parameter        rail_file               = "",
    parameter        release_file            = "",
    parameter        long_release_file       = "",
    parameter real   clock_ns                = 20.0,
    parameter real   clock_start_ns          = 10.0,  // first rising edge of the free-running clock
    parameter real   vdd_v                   = 1.8,
    parameter real   vin_v                   = 1.0,
    parameter real   vcm_v                   = 0.9,
    parameter real   sample_ns               = 1.0,  // waveform step, 0 for none
    parameter string stimulus                = "model_stimulus.txt",
    parameter string waveform                = "model.txt",
    parameter string misuse                  = "",  // supply, overlap, pd_moved or pre_moved
    parameter int    pre_low                 = 0  // pre held low at the model
);

    logic clock_free = 1'b0;
    logic clock_enable = 1'b0;
    logic clk;
    logic rst_n = 1'b0;
    logic wake = 1'b0;
    logic pd, pre, ready, phi1e, phi1, phi2;
    real  vdda = vdd_v;
    real  vssa = 0.0;
    real  vin = vin_v;
    real  vcm = vcm_v;
    real  out;

    // CLOCK
    initial begin
        #(clock_start_ns);
        forever begin
            clock_free = 1'b1;
            #(clock_ns / 2.0) clock_free = 1'b0;
            #(clock_ns / 2.0);
        end
    end

    assign clk = clock_free & clock_enable;

    // SEQUENCER, PHASES AND MODEL
    frostamp_wake_logic logic_ (
        .clk  (clk),
        .rst_n(rst_n),
        .wake (wake),
        .pd   (pd),
        .pre  (pre),
        .ready(ready),
        .phi1e(phi1e),
        .phi1 (phi1),
        .phi2 (phi2)
    );

    frostamp_model #(
        .gb_hz                   (gb_hz),
        .slew_v_per_s            (slew_v_per_s),
        .slew_fall_v_per_s       (slew_fall_v_per_s),
        .a0                      (a0),
        .a_pre                   (a_pre),
        .gb_pre_hz               (gb_pre_hz),
        .vos_v                   (vos_v),
        .vos_pre_v               (vos_pre_v),
        .vos_switch_v            (vos_switch_v),
        .t_bias_ns               (t_bias_ns),
        .t_bias_cold_ns          (t_bias_cold_ns),
        .t_copy_ns               (t_copy_ns),
        .bias_precharge_ns       (bias_precharge_ns),
        .cs_pf                   (cs_pf),
        .cf_pf                   (cf_pf),
        .cin_pf                  (cin_pf),
        .tau_amp_ns              (tau_amp_ns),
        .slew_reset_rise_v_per_s (slew_reset_rise_v_per_s),
        .slew_reset_fall_v_per_s (slew_reset_fall_v_per_s),
        .tau_reset_rise_ns       (tau_reset_rise_ns),
        .tau_reset_fall_ns       (tau_reset_fall_ns),
        .rail_file               (rail_file),
        .release_file            (release_file),
        .long_release_file       (long_release_file)
    ) model (
        .vdda (vdda),
        .vssa (vssa),
        .vin  (vin),
        .vcm  (vcm),
        .out  (out),
        .phi1 (phi1),
        .phi1e(phi1e),
        .phi2 (phi2),
        .pd   (pd),
        .pre  (pre)
    );

    // STIMULUS
    // One event a line: time in ns, signal, value. A drift forces the output, because the
    // model has no input for the leakage that pulls it to a rail in a long sleep.
    integer         file;
    real            when;
    logic [8*8-1:0] signal;
    real            value;
    real            drift_level;  // a force follows its right-hand side, so the level is held apart

    initial begin
        file = $fopen(stimulus, "r");
        if (file == 0)
            $fatal(1, "cannot open %0s", stimulus);
        while ($fscanf(file, "%f %s %f\n", when, signal, value) == 3) begin
            if (when > $realtime)
                #(when - $realtime);
            if (signal == "clken")
                clock_enable = value != 0.0;
            else if (signal == "rst_n")
                rst_n = value != 0.0;
            else if (signal == "wake")
                wake = value != 0.0;
            else if (signal == "drift") begin
                drift_level = value;
                force model.out = drift_level;
            end
            else if (signal == "release")
                release model.out;
            else if (signal == "stop")
                stop();
            else
                $fatal(1, "unknown stimulus %0s", signal);
        end
        $fatal(1, "%0s ends without a stop", stimulus);
    end

    // MISUSE
    // Each case is applied at the model's ports, 50 ns into the second amplification phase.
    initial if (pre_low != 0)
        force model.pre = 1'b0;

    initial if (misuse != "") begin
        repeat (2) @(posedge phi2);
        #50;
        if (misuse == "supply") begin
            vdda = 1.5;
            #10 vdda = vdd_v;
        end else if (misuse == "overlap") begin
            force model.phi1 = 1'b1;
            #10 release model.phi1;
        end else if (misuse == "pd_moved") begin
            force model.pd = 1'b1;
            #10 release model.pd;
        end else if (misuse == "pre_moved") begin
            force model.pre = 1'b1;
            #10 release model.pre;
        end else
            $fatal(1, "unknown misuse %0s", misuse);
    end

    // WAVEFORM
    integer wave_file;

    initial if (sample_ns > 0.0) begin
        wave_file = $fopen(waveform, "w");
        $fwrite(wave_file, "time v(out) v(pd) v(pre) v(ready) v(phi2)\n");
        forever begin
            $fwrite(wave_file, "%.9e %.9e %.9e %.9e %.9e %.9e\n", $realtime * 1.0e-9, out, level(pd), level(pre),
                    level(ready), level(phi2));
            #(sample_ns);
        end
    end

    function automatic real level(input logic bit_);
        return bit_ === 1'b1 ? vdd_v : 0.0;
    endfunction

    // REPORT
    real awake_since = -1.0;
    real awake_ns = 0.0;      // total time with pd low

    always @(negedge pd) begin
        awake_since = $realtime;
        $display("pd_fall_ns = %.3f", $realtime);
    end

    always @(posedge pd)
        if (awake_since >= 0.0)
            awake_ns = awake_ns + $realtime - awake_since;

    always @(negedge pre)
        $display("pre_fall_ns = %.3f", $realtime);

    always @(posedge ready)
        $display("ready_ns = %.3f", $realtime);

    always @(negedge wake)
        $display("sample_v = %.9f", out);

    task automatic stop();
        if (pd === 1'b0 && awake_since >= 0.0)
            awake_ns = awake_ns + $realtime - awake_since;
        $display("awake_ns = %.3f", awake_ns);
        $display("record_ns = %.3f", $realtime);
        $finish;
    endtask

endmodule
