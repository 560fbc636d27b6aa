// Real-number model of frostamp's wake-up, slew and settling.
`timescale 1ns / 1ps

module frostamp_model #(
    parameter real   gb_hz                   = 15.8e6,  // op-amp gain-bandwidth product, running
    parameter real   slew_v_per_s            = 8.0e6,   // rising output
    parameter real   slew_fall_v_per_s       = 0.0,     // falling output, 0 for the rising rate
    parameter real   a0                      = 15000.0, // op-amp DC gain, running
    parameter real   a_pre                   = 16.0,    // op-amp DC gain while pre ties n1 and ng
    parameter real   gb_pre_hz               = 3.3e6,
    parameter real   vos_v                   = 0.0,
    parameter real   vos_pre_v               = 0.0,     // follower output less vcm in precharge
    parameter real   vos_switch_v            = 0.0,     // stage offset beyond the op-amp's, added at phi1e's fall
    parameter real   t_bias_ns               = 10.0,    // later of pd's and pre's fall to the bias settled
    parameter real   t_bias_cold_ns          = 1000.0,  // the same without a full precharge
    parameter real   bias_precharge_ns       = 100.0,   // pre's length in the block run that gave t_bias_ns
    parameter real   cs_pf                   = 4.0,
    parameter real   cf_pf                   = 1.0,
    parameter real   cin_pf                  = 0.45,    // op-amp input and the rest of sum
    parameter real   tau_amp_ns              = 0.0,     // closed amplification network, 0 for 1/(2 pi beta GB)
    parameter real   slew_reset_rise_v_per_s = 0.0,     // running reset network, 0 for the op-amp's
    parameter real   slew_reset_fall_v_per_s = 0.0,
    parameter real   tau_reset_rise_ns       = 0.0,     // running reset network, 0 for 1/(2 pi GB)
    parameter real   tau_reset_fall_ns       = 0.0,
    parameter        rail_file               = "",      // precharge response from several start levels, "" for none
    parameter real   step_ns                 = 1.0      // output refresh while it moves
) (
    input  real  vdda,
    input  real  vssa,
    input  real  vin,
    input  real  vcm,
    output real  out,
    input  logic phi1,
    input  logic phi1e,
    input  logic phi2,
    input  logic pd,
    input  logic pre
);

    localparam real PI = 3.141592653589793;
    localparam real GAIN = cs_pf / cf_pf;
    localparam real BETA_AMP = cf_pf / (cf_pf + cs_pf + cin_pf);
    localparam real SLEW_RISE = slew_v_per_s * 1.0e-9;  // V per ns
    localparam real SLEW_FALL = (slew_fall_v_per_s > 0.0 ? slew_fall_v_per_s : slew_v_per_s) * 1.0e-9;
    localparam real RESET_RISE = slew_reset_rise_v_per_s > 0.0 ? slew_reset_rise_v_per_s * 1.0e-9 : SLEW_RISE;
    localparam real RESET_FALL = slew_reset_fall_v_per_s > 0.0 ? slew_reset_fall_v_per_s * 1.0e-9 : SLEW_FALL;
    localparam real TAU_RUN_NS = 1.0e9 / (2.0 * PI * gb_hz);
    localparam real TAU_RESET_RISE = tau_reset_rise_ns > 0.0 ? tau_reset_rise_ns : TAU_RUN_NS;
    localparam real TAU_RESET_FALL = tau_reset_fall_ns > 0.0 ? tau_reset_fall_ns : TAU_RUN_NS;
    localparam real TAU_AMP = tau_amp_ns > 0.0 ? tau_amp_ns : TAU_RUN_NS / BETA_AMP;
    localparam real TAU_PRE_AMP = 1.0e9 / (2.0 * PI * BETA_AMP * gb_pre_hz);
    localparam real SETTLED_V = 1.0e-6;  // refresh stops this close to the target
    localparam real TIME_EPS = 1.0e-3;   // ns, below the 1 ps precision
    localparam int  RAIL_POINTS = 2048;
    localparam int  RAIL_TABLES = 8;

    typedef enum {OFF, PRECHARGE, BIASING, RUNNING} state_t;
    typedef enum {HOLD, PULL, REPLAY} motion_t;

    // SUPPLY AND TIMING CHECKS
    // Misuse is reported and the model carries on, so that a chip simulation shows every case.
    function automatic void check_supply();
        if (vdda - vssa < 1.62 - 1.0e-9 || vdda - vssa > 1.98 + 1.0e-9)
            $error("frostamp_model: supply %0.3f V outside 1.62 to 1.98 V", vdda - vssa);
    endfunction

    initial #0 check_supply();

    always @(vdda, vssa)
        check_supply();

    always @(phi1, phi2)
        #0 if (phi1 === 1'b1 && phi2 === 1'b1)
            $error("frostamp_model: phi1 and phi2 high together");

    always @(pd)
        if (phi1e === 1'b0)
            $error("frostamp_model: pd moved while phi1e is low");

    always @(pre)
        if (phi1e === 1'b0)
            $error("frostamp_model: pre moved while phi1e is low");

    // PRECHARGE RESPONSE FROM EACH START LEVEL
    // Output from pd's fall with the phases in reset and pre high, one table a level at which the
    // output was left in power-down, on a uniform time grid. The tables are in order of their
    // first point, the start level.
    real rail_level[0:RAIL_TABLES-1][0:RAIL_POINTS-1];
    int  rail_tables = 0;
    int  rail_count = 0;
    real rail_step_ns = 1.0;

    initial if (rail_file != "") begin : read_rails
        integer file;
        int     counts[0:RAIL_TABLES-1];
        int     table_;
        real    when, level;

        file = $fopen(rail_file, "r");
        if (file == 0)
            $fatal(1, "frostamp_model: cannot open %0s", rail_file);
        foreach (counts[index])
            counts[index] = 0;
        while ($fscanf(file, "%d %f %f\n", table_, when, level) == 3) begin
            if (table_ < 0 || table_ >= RAIL_TABLES)
                $fatal(1, "frostamp_model: %0s names table %0d", rail_file, table_);
            if (counts[table_] < RAIL_POINTS) begin
                if (table_ == 0 && counts[0] == 1)
                    rail_step_ns = when;
                rail_level[table_][counts[table_]] = level;
                counts[table_]++;
            end
            if (table_ >= rail_tables)
                rail_tables = table_ + 1;
        end
        $fclose(file);
        rail_count = counts[0];
        if (rail_tables < 2 || rail_count < 2)
            $fatal(1, "frostamp_model: %0s holds %0d tables", rail_file, rail_tables);
        for (int index = 0; index < rail_tables; index++) begin
            if (counts[index] != rail_count)
                $fatal(1, "frostamp_model: %0s holds %0d and %0d points", rail_file, rail_count, counts[index]);
            if (index > 0 && rail_level[index][0] <= rail_level[index - 1][0])
                $fatal(1, "frostamp_model: %0s starts its tables out of order", rail_file);
        end
    end

    function automatic real table_at(input int table_, input real when_ns);
        real position;
        int  index;

        position = when_ns / rail_step_ns;
        if (position <= 0.0)
            return rail_level[table_][0];
        index = $rtoi(position);
        if (index >= rail_count - 1)
            return rail_level[table_][rail_count - 1];
        position = position - index;
        return rail_level[table_][index] + position * (rail_level[table_][index + 1] - rail_level[table_][index]);
    endfunction

    // STATE
    real    pre_rise_ns = -1.0;   // pre's rise, or pd's fall if pre was already high
    real    bias_up_ns = 0.0;
    bit     precharged = 1'b0;
    state_t state = OFF;
    real    release_ns = 0.0;     // pd's fall
    real    release_v = 0.0;      // output left by the power-down

    always @(negedge pd) begin
        release_ns = $realtime;
        release_v = out;
        pre_rise_ns = pre === 1'b1 ? $realtime : -1.0;
        precharged = 1'b0;
        if (pre !== 1'b1)
            start_bias_timer(0.0);
    end

    always @(posedge pre)
        pre_rise_ns = $realtime;

    // The precharge's share is the time pre was high over the block run's. A share below 1 leaves
    // the bias between the two block runs, so its wait is interpolated from the full precharge's
    // to the cold start's, and the output holds until then.
    always @(negedge pre)
        if (pd === 1'b0) begin : precharge_share
            real share;

            share = pre_rise_ns >= 0.0 ? ($realtime - pre_rise_ns) / bias_precharge_ns : 0.0;
            if (share > 1.0)
                share = 1.0;
            precharged = share >= 1.0 - TIME_EPS / bias_precharge_ns;
            start_bias_timer(precharged ? 1.0 : share);
        end

    task automatic start_bias_timer(input real share);
        real wait_ns;

        wait_ns = share * t_bias_ns + (1.0 - share) * t_bias_cold_ns;
        bias_up_ns = $realtime + wait_ns;
        fork
            begin
                #(wait_ns);
                update();
            end
        join_none
    endtask

    function automatic state_t state_now();
        if (pd !== 1'b0)
            return OFF;
        if (pre === 1'b1)
            return PRECHARGE;
        if ($realtime < bias_up_ns - TIME_EPS)
            return precharged ? PRECHARGE : BIASING;
        return RUNNING;
    endfunction

    // SAMPLES
    real plate_sampled = 0.0;  // bottom plate when phi1e fell
    real sum_sampled = 0.0;    // out before phi1e fell, less the switch's charge

    // The feedback switch's charge moves sum as it opens, and the amplification gains it up.
    always @(negedge phi1e) begin
        plate_sampled = phi1 === 1'b1 ? vin : vcm;
        sum_sampled = level_now() - vos_switch_v;
    end

    // SEGMENT
    // The output follows one closed-form segment from each event to the next: a pull towards
    // a target at rate (target - out)/tau clamped to the slew rate, or a replay of the precharge
    // tables.
    motion_t motion = HOLD;
    real     start_ns = 0.0;
    real     start_v = 0.0;
    real     target = 0.0;
    real     tau_ns = 1.0;
    real     slew = 1.0;          // V per ns
    real     replay_from_ns = 0.0;  // segment start after pd's fall
    int      replay_lower = 0;      // table below the release level
    real     replay_share = 0.0;    // the next table's share
    bit      moving = 1'b0;
    int      segment_key = -1;

    function automatic real segment_value(input real now_ns);
        real elapsed, error, linear, ramp_ns;

        elapsed = now_ns - start_ns;
        case (motion)
            HOLD:
                return start_v;
            REPLAY:
                return (1.0 - replay_share) * table_at(replay_lower, replay_from_ns + elapsed)
                       + replay_share * table_at(replay_lower + 1, replay_from_ns + elapsed);
            default: begin
                error = target - start_v;
                linear = slew * tau_ns;
                if (error > linear || error < -linear) begin
                    ramp_ns = ((error > 0.0 ? error : -error) - linear) / slew;
                    if (elapsed < ramp_ns)
                        return start_v + (error > 0.0 ? slew : -slew) * elapsed;
                    return target - (error > 0.0 ? linear : -linear) * $exp(-(elapsed - ramp_ns) / tau_ns);
                end
                return target - error * $exp(-elapsed / tau_ns);
            end
        endcase
    endfunction

    function automatic bit segment_done(input real now_ns);
        real error;

        case (motion)
            HOLD:
                return 1'b1;
            REPLAY:
                return replay_from_ns + now_ns - start_ns >= rail_step_ns * (rail_count - 1);
            default: begin
                error = target - segment_value(now_ns);
                return error < SETTLED_V && error > -SETTLED_V;
            end
        endcase
    endfunction

    function automatic real clamped(input real level);
        if (level > vdda)
            return vdda;
        if (level < vssa)
            return vssa;
        return level;
    endfunction

    // The port holds a forced level in power-down, and lags by up to step_ns while moving.
    function automatic real level_now();
        if (state == OFF || motion == HOLD)
            return out;
        return clamped(segment_value($realtime));
    endfunction

    // Amplification target from the charge frozen on sum, for the state's gain and offset.
    function automatic real amplification_target(input real gain, input real offset);
        real plate;

        plate = phi1 === 1'b1 ? vin : vcm;
        return vcm + (offset - GAIN * (plate - plate_sampled) - GAIN * (sum_sampled - vcm - offset))
                     / (1.0 + 1.0 / (gain * BETA_AMP));
    endfunction

    task automatic pull(input real to, input real tau_rise, input real tau_fall, input real rise, input real fall);
        motion = PULL;
        target = to;
        tau_ns = to >= start_v ? tau_rise : tau_fall;
        slew = to >= start_v ? rise : fall;
    endtask

    // A release level between two tables' starts replays a mix of both, weighted by level, from the
    // time since pd's fall. Without tables the output pulls towards the precharge point.
    task automatic replay_or_pull(input real tau);
        if (rail_count == 0) begin
            pull(vcm + vos_pre_v, tau, tau, SLEW_RISE, SLEW_FALL);
            return;
        end
        motion = REPLAY;
        replay_from_ns = start_ns - release_ns;
        replay_lower = 0;
        replay_share = 0.0;
        for (int index = 0; index < rail_tables - 1; index++)
            if (release_v > rail_level[index][0]) begin
                replay_lower = index;
                replay_share = (release_v - rail_level[index][0]) / (rail_level[index + 1][0] - rail_level[index][0]);
            end
        if (replay_share > 1.0)
            replay_share = 1.0;
    endtask

    task automatic update();
        state_t now_state;
        int     phases, key;

        now_state = state_now();
        phases = {phi1e === 1'b1, phi1 === 1'b1, phi2 === 1'b1};
        key = int'(now_state) * 8 + phases;
        if (key == segment_key)
            return;

        start_v = level_now();
        start_ns = $realtime;
        state = now_state;
        segment_key = key;
        motion = HOLD;
        if (phases != 0) begin
            case (state)
                PRECHARGE:
                    if (phi1e === 1'b1)
                        replay_or_pull(1.0e9 / (2.0 * PI * gb_pre_hz));
                    else
                        pull(amplification_target(a_pre, vos_pre_v), TAU_PRE_AMP, TAU_PRE_AMP, SLEW_RISE, SLEW_FALL);
                RUNNING:
                    if (phi1e === 1'b1)
                        pull(vcm + vos_v, TAU_RESET_RISE, TAU_RESET_FALL, RESET_RISE, RESET_FALL);
                    else
                        pull(amplification_target(a0, vos_v), TAU_AMP, TAU_AMP, SLEW_RISE, SLEW_FALL);
                default:
                    ;
            endcase
        end
        out = start_v;
        moving = motion != HOLD;
    endtask

    always @(pd, pre, phi1e, phi1, phi2)
        #0 update();

    // A new input level restarts the segment, since the target follows it.
    always @(vin, vcm) begin
        segment_key = -1;
        #0 update();
    end

    // OUTPUT
    initial begin
        out = 0.0;
        forever begin
            wait (moving);
            while (moving) begin
                out = clamped(segment_value($realtime));
                if (segment_done($realtime))
                    moving = 1'b0;
                else
                    #(step_ns);
            end
        end
    end

endmodule
