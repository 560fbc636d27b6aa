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
    parameter real   t_copy_ns               = 0.0,     // pd's fall to the replicas settled with pre held, 0 for twice bias_precharge_ns
    parameter real   cs_pf                   = 4.0,
    parameter real   cf_pf                   = 1.0,
    parameter real   cin_pf                  = 0.45,    // op-amp input and the rest of sum
    parameter real   tau_amp_ns              = 0.0,     // closed amplification network, 0 for 1/(2 pi beta GB)
    parameter real   slew_reset_rise_v_per_s = 0.0,     // running reset network, 0 for the op-amp's
    parameter real   slew_reset_fall_v_per_s = 0.0,
    parameter real   tau_reset_rise_ns       = 0.0,     // running reset network, 0 for 1/(2 pi GB)
    parameter real   tau_reset_fall_ns       = 0.0,
    parameter        rail_file               = "",      // precharge response from several start levels, "" for none
    parameter        release_file            = "",      // reset after a full precharge from the same levels, "" for none
    parameter        long_release_file       = "",      // the same after twice the precharge, "" for none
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
    localparam real COPY_ARRIVAL_NS = t_copy_ns > 0.0 && t_copy_ns < 2.0 * bias_precharge_ns ? t_copy_ns
                                      : 2.0 * bias_precharge_ns;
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
    typedef enum {HOLD, PULL, REPLAY, RELEASE} motion_t;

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

    // RESPONSE FROM EACH START LEVEL
    // Output with the phases in reset, one table a level at which the output was left in
    // power-down, on a uniform time grid: from pd's fall with pre held high (the precharge
    // tables), and from pre's fall after a precharge of bias_precharge_ns and of twice that (the
    // release and long release tables). The tables are in order of their start levels.
    localparam int PRECHARGE_FIRST = 0;
    localparam int RELEASE_FIRST = RAIL_TABLES;
    localparam int LONG_FIRST = 2 * RAIL_TABLES;

    real rail_level[0:3*RAIL_TABLES-1][0:RAIL_POINTS-1];
    int  rail_tables = 0;
    int  rail_count = 0;      // points in each precharge table
    int  release_count = 0;   // release table
    int  long_count = 0;      // and long release table
    real rail_step_ns = 1.0;

    task automatic read_tables(input string path, input int first, output int tables, output int points,
                               output real step_ns);
        integer file;
        int     counts[0:RAIL_TABLES-1];
        int     table_;
        real    when, level;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "frostamp_model: cannot open %0s", path);
        foreach (counts[index])
            counts[index] = 0;
        tables = 0;
        step_ns = 1.0;
        while ($fscanf(file, "%d %f %f\n", table_, when, level) == 3) begin
            if (table_ < 0 || table_ >= RAIL_TABLES)
                $fatal(1, "frostamp_model: %0s names table %0d", path, table_);
            if (counts[table_] < RAIL_POINTS) begin
                if (table_ == 0 && counts[0] == 1)
                    step_ns = when;
                rail_level[first + table_][counts[table_]] = level;
                counts[table_]++;
            end
            if (table_ >= tables)
                tables = table_ + 1;
        end
        $fclose(file);
        points = counts[0];
        if (tables < 2 || points < 2)
            $fatal(1, "frostamp_model: %0s holds %0d tables", path, tables);
        for (int index = 0; index < tables; index++)
            if (counts[index] != points)
                $fatal(1, "frostamp_model: %0s holds %0d and %0d points", path, points, counts[index]);
    endtask

    initial if (rail_file != "") begin : read_rails
        int  tables;
        real step_ns;

        read_tables(rail_file, PRECHARGE_FIRST, rail_tables, rail_count, rail_step_ns);
        for (int index = 1; index < rail_tables; index++)
            if (rail_level[index][0] <= rail_level[index - 1][0])
                $fatal(1, "frostamp_model: %0s starts its tables out of order", rail_file);
        if (release_file != "") begin
            read_tables(release_file, RELEASE_FIRST, tables, release_count, step_ns);
            if (tables != rail_tables || step_ns != rail_step_ns)
                $fatal(1, "frostamp_model: %0s and %0s hold different tables", rail_file, release_file);
        end
        if (release_file != "" && long_release_file != "") begin
            read_tables(long_release_file, LONG_FIRST, tables, long_count, step_ns);
            if (tables != rail_tables || step_ns != rail_step_ns)
                $fatal(1, "frostamp_model: %0s and %0s hold different tables", rail_file, long_release_file);
        end
    end

    function automatic real table_at(input int table_, input int points, input real when_ns);
        real position;
        int  index;

        position = when_ns / rail_step_ns;
        if (position <= 0.0)
            return rail_level[table_][0];
        index = $rtoi(position);
        if (index >= points - 1)
            return rail_level[table_][points - 1];
        position = position - index;
        return rail_level[table_][index] + position * (rail_level[table_][index + 1] - rail_level[table_][index]);
    endfunction

    // The tables around the level that the power-down left, mixed by that level.
    int  replay_lower = 0;    // table below the level
    real replay_share = 0.0;  // the next table's share

    function automatic real mixed_at(input int first, input int points, input real when_ns);
        return (1.0 - replay_share) * table_at(first + replay_lower, points, when_ns)
               + replay_share * table_at(first + replay_lower + 1, points, when_ns);
    endfunction

    // STATE
    real    pre_rise_ns = -1.0;   // pre's rise, or pd's fall if pre was already high
    real    bias_up_ns = 0.0;
    bit     precharged = 1'b0;
    state_t state = OFF;
    real    release_ns = 0.0;     // pd's fall
    real    release_v = 0.0;      // output left by the power-down

    real    pre_fall_ns = -1.0;   // pre's fall after a full precharge, until phi1e first falls
    int     segment_key = -1;     // state and phases of the segment, -1 to start a new one

    always @(negedge pd) begin
        release_ns = $realtime;
        release_v = out;
        pre_rise_ns = pre === 1'b1 ? $realtime : -1.0;
        pre_fall_ns = -1.0;
        precharged = 1'b0;
        choose_tables(out);
        if (pre !== 1'b1)
            start_bias_timer(0.0);
    end

    task automatic choose_tables(input real level);
        replay_lower = 0;
        replay_share = 0.0;
        for (int index = 0; index < rail_tables - 1; index++)
            if (level > rail_level[PRECHARGE_FIRST + index][0]) begin
                replay_lower = index;
                replay_share = (level - rail_level[PRECHARGE_FIRST + index][0])
                               / (rail_level[PRECHARGE_FIRST + index + 1][0] - rail_level[PRECHARGE_FIRST + index][0]);
            end
        if (replay_share > 1.0)
            replay_share = 1.0;
    endtask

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
            if (precharged && release_count > 0) begin
                pre_fall_ns = $realtime;
                segment_key = -1;
            end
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
        pre_fall_ns = -1.0;
    end

    // SEGMENT
    // The output follows one closed-form segment from each event to the next: a pull towards
    // a target at rate (target - out)/tau clamped to the slew rate, or a replay of the mixed
    // precharge or release tables.
    motion_t motion = HOLD;
    real     start_ns = 0.0;
    real     start_v = 0.0;
    real     target = 0.0;
    real     tau_ns = 1.0;
    real     slew = 1.0;          // V per ns
    real     replay_from_ns = 0.0;  // segment start after pd's or pre's fall
    real     release_offset = 0.0;  // output at pre's fall less the release tables' start
    real     release_tau = 1.0;
    real     long_share = 0.0;      // the long release tables' share
    bit      moving = 1'b0;

    function automatic real segment_value(input real now_ns);
        real elapsed, error, linear, ramp_ns;

        elapsed = now_ns - start_ns;
        case (motion)
            HOLD:
                return start_v;
            REPLAY:
                return mixed_at(PRECHARGE_FIRST, rail_count, replay_from_ns + elapsed);
            RELEASE:
                return released_at(replay_from_ns + elapsed)
                       + release_offset * $exp(-(replay_from_ns + elapsed) / release_tau);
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
            RELEASE:
                return replay_from_ns + now_ns - start_ns >= rail_step_ns * ((long_count > release_count ? long_count
                                                                                 : release_count) - 1)
                       && release_offset * $exp(-(replay_from_ns + now_ns - start_ns) / release_tau) < SETTLED_V
                       && release_offset * $exp(-(replay_from_ns + now_ns - start_ns) / release_tau) > -SETTLED_V;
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

    // Without tables the output pulls towards the precharge point.
    task automatic replay_or_pull(input real tau);
        if (rail_count == 0) begin
            pull(vcm + vos_pre_v, tau, tau, SLEW_RISE, SLEW_FALL);
            return;
        end
        motion = REPLAY;
        replay_from_ns = start_ns - release_ns;
    endtask

    // After a full precharge the reset follows the release tables from pre's fall, mixed by how far
    // the replicas have come. They start with pd's fall and move the bias lines towards their own
    // levels until t_copy_ns, so the long tables take over in step with the precharge's length and
    // fully once the replicas have settled. The output's distance at pre's fall from the mix's
    // start decays at the reset's time constant.
    function automatic real released_at(input real when_ns);
        if (long_count == 0)
            return mixed_at(RELEASE_FIRST, release_count, when_ns);
        return (1.0 - long_share) * mixed_at(RELEASE_FIRST, release_count, when_ns)
               + long_share * mixed_at(LONG_FIRST, long_count, when_ns);
    endfunction

    task automatic release_replay();
        motion = RELEASE;
        replay_from_ns = start_ns - pre_fall_ns;
        if (replay_from_ns < TIME_EPS) begin
            // replicas that settle within the short run's precharge leave the release tables for it
            long_share = (pre_fall_ns - pre_rise_ns - bias_precharge_ns)
                         / (COPY_ARRIVAL_NS > bias_precharge_ns + TIME_EPS ? COPY_ARRIVAL_NS - bias_precharge_ns
                                                                          : TIME_EPS);
            if (long_share < 0.0)
                long_share = 0.0;
            if (long_share > 1.0)
                long_share = 1.0;
            release_offset = start_v - released_at(0.0);
            release_tau = release_offset > 0.0 ? TAU_RESET_FALL : TAU_RESET_RISE;
        end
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
                    if (phi1e === 1'b1 && pre_fall_ns >= 0.0)
                        release_replay();
                    else if (phi1e === 1'b1)
                        replay_or_pull(1.0e9 / (2.0 * PI * gb_pre_hz));
                    else
                        pull(amplification_target(a_pre, vos_pre_v), TAU_PRE_AMP, TAU_PRE_AMP, SLEW_RISE, SLEW_FALL);
                RUNNING:
                    if (phi1e === 1'b1 && pre_fall_ns >= 0.0)
                        release_replay();
                    else if (phi1e === 1'b1)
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
