`timescale 1ns / 1ps

module ariel_ctrl_tb;

    localparam real Period = 20.0;
    localparam int  Seed = 7919;
    localparam int  CycleLimit = 600000;
    localparam int  ClearCycles = 6;
    localparam int  SettleCycles = 11;
    localparam int  FireCycles = 2;
    localparam int  RecoveryCycles = 50;

    // channel plans, one drawn for every shot
    localparam int PlanNone = 0;
    localparam int PlanInside = 1;
    localparam int PlanFirst = 2;
    localparam int PlanLast = 3;
    localparam int PlanJustAfter = 4;
    localparam int PlanAfter = 5;
    localparam int PlanBefore = 6;
    localparam int PlanDuringClear = 7;
    localparam int PlanBeforeAndInside = 8;
    localparam int PlanStuck = 9;
    localparam int PlanSettle = 10;
    localparam int PlanCount = 11;

    localparam int PhaseIdle = 0;
    localparam int PhaseWake = 1;
    localparam int PhaseClear = 2;
    localparam int PhaseSettle = 3;
    localparam int PhaseListen = 4;
    localparam int PhaseDrain = 5;
    localparam int PhaseCount = 6;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       request;
    logic [7:0] wake_cycles;
    logic [7:0] listen_cycles;
    logic       out;
    logic       en;
    logic       clear;
    logic       fire;
    logic       busy;
    logic       done;
    logic       hit;

    ariel_ctrl dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .request      (request),
        .wake_cycles  (wake_cycles),
        .listen_cycles(listen_cycles),
        .out          (out),
        .en           (en),
        .clear        (clear),
        .fire         (fire),
        .busy         (busy),
        .done         (done),
        .hit          (hit)
    );

    always #(Period / 2) clk = ~clk;

    integer seed = Seed;
    int     failures = 0;
    int     reports = 0;
    int     cycles = 0;
    bit     checking = 1'b0;

    function automatic int pick(input int low, input int high);
        return low + ($unsigned($random(seed)) % (high - low + 1));
    endfunction

    // a time within a period, kept at least 0.5 ns from both edges by its callers
    function automatic real offset(input real low, input real high);
        return low + (high - low) * pick(0, 1000) / 1000.0;
    endfunction

    function automatic int pick_length();
        case (pick(0, 11))
            0:       return 0;
            1:       return 1;
            2:       return 2;
            3, 4:    return pick(3, 8);
            5, 6, 7: return pick(9, 40);
            8:       return pick(41, 80);
            9:       return pick(200, 254);
            10:      return 255;
            default: return pick(1, 20);
        endcase
    endfunction

    task automatic fail(input string what);
        failures = failures + 1;
        if (reports < 20) begin
            reports = reports + 1;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // reference model: each shot is a schedule of clock edge numbers
    longint edge_number = 0;
    bit     model_active;
    bit     model_queued;
    bit     model_rise;
    bit     last_sample;
    int     queued_wake;
    int     queued_listen;
    int     shot_listen;
    longint start_edge;
    longint clear_edge;
    longint settle_edge;
    longint fire_edge;
    longint close_edge;
    longint done_edge = -10;
    longint recovered_edge;
    bit     expect_en;
    bit     expect_clear;
    bit     expect_fire;
    bit     expect_busy;
    bit     expect_done;
    bit     expect_hit;

    // coverage
    int plan_shots[PlanCount];
    int reset_phases[PhaseCount];
    int resets_with_request_held = 0;
    int shots = 0;
    int hits = 0;
    int held_requests = 0;
    int dropped_requests = 0;
    int requests_on_done = 0;
    int requests_before_done = 0;
    int back_to_back = 0;
    int recovery_waits = 0;
    int zero_wake = 0;
    int zero_listen = 0;
    int longest_wake = 0;
    int longest_listen = 0;

    task automatic model_reset();
        model_active   = 1'b0;
        model_queued   = 1'b0;
        model_rise     = 1'b0;
        last_sample    = 1'b0;
        recovered_edge = 0;
        done_edge      = -10;
        expect_en      = 1'b0;
        expect_clear   = 1'b0;
        expect_fire    = 1'b0;
        expect_busy    = 1'b0;
        expect_done    = 1'b0;
        expect_hit     = 1'b0;
    endtask

    task automatic model_start(input int wake, input int listen);
        int wake_length;
        wake_length = (wake == 0) ? 1 : wake;
        shot_listen = (listen == 0) ? 1 : listen;
        if (edge_number == done_edge + 1) back_to_back = back_to_back + 1;
        if (wake == 0) zero_wake = zero_wake + 1;
        if (listen == 0) zero_listen = zero_listen + 1;
        if (wake == 255) longest_wake = longest_wake + 1;
        if (listen == 255) longest_listen = longest_listen + 1;
        start_edge = edge_number;
        clear_edge = start_edge + wake_length;
        if (clear_edge < recovered_edge) begin
            clear_edge     = recovered_edge;
            recovery_waits = recovery_waits + 1;
        end
        settle_edge    = clear_edge + ClearCycles;
        fire_edge      = settle_edge + SettleCycles;
        close_edge     = fire_edge + shot_listen;
        done_edge      = close_edge + 2;
        recovered_edge = close_edge + RecoveryCycles;
        model_active   = 1'b1;
        model_rise     = 1'b0;
    endtask

    task automatic model_queue();
        if (!model_queued) begin
            model_queued  = 1'b1;
            queued_wake   = wake_cycles;
            queued_listen = listen_cycles;
            held_requests = held_requests + 1;
        end else begin
            dropped_requests = dropped_requests + 1;
        end
    endtask

    // a rise of out between two samples inside the window is a hit
    always @(posedge clk) begin
        bit sample;
        edge_number = edge_number + 1;
        if (!rst_n) begin
            model_reset();
        end else begin
            sample = out;
            if (model_active && edge_number > fire_edge && edge_number <= close_edge && sample && !last_sample)
                model_rise = 1'b1;
            last_sample = sample;
            expect_done = 1'b0;
            if (model_active) begin
                if (request) model_queue();
                if (edge_number == done_edge) begin
                    model_active = 1'b0;
                    expect_done  = 1'b1;
                    expect_hit   = model_rise;
                end
            end else if (model_queued) begin
                model_queued = 1'b0;
                model_start(queued_wake, queued_listen);
                if (request) begin
                    held_requests = held_requests - 1;
                    model_queue();
                end
            end else if (request) begin
                model_start(wake_cycles, listen_cycles);
            end
            expect_en    = model_active;
            expect_clear = model_active && edge_number >= clear_edge && edge_number < settle_edge;
            expect_fire  = model_active && edge_number >= fire_edge && edge_number < fire_edge + FireCycles;
            expect_busy  = model_active || model_queued;
        end
    end

    always @(negedge rst_n) model_reset();

    function automatic int model_phase();
        if (!model_active) return PhaseIdle;
        if (edge_number < clear_edge) return PhaseWake;
        if (edge_number < settle_edge) return PhaseClear;
        if (edge_number < fire_edge) return PhaseSettle;
        if (edge_number < close_edge) return PhaseListen;
        return PhaseDrain;
    endfunction

    // compare every output with the model in the middle of every cycle
    always @(negedge clk) begin
        if (checking) begin
            cycles = cycles + 1;
            if ({en, clear, fire, busy, done, hit} !==
                {expect_en, expect_clear, expect_fire, expect_busy, expect_done, expect_hit})
                fail($sformatf("en clear fire busy done hit = %b%b%b%b%b%b, model %b%b%b%b%b%b",
                               en, clear, fire, busy, done, hit,
                               expect_en, expect_clear, expect_fire, expect_busy, expect_done, expect_hit));
            if (clear && !en) fail("clear is high while en is low");
            if (fire && (!en || !rst_n)) fail("fire is high while en or rst_n is low");
            if (rst_n && request && done) requests_on_done = requests_on_done + 1;
            if (rst_n && request && model_active && edge_number == done_edge - 1)
                requests_before_done = requests_before_done + 1;
        end
    end

    // channel: out is held low while clear is high or en is low, and holds once its edge has come
    int  shot_number = 0;
    int  rise_token = 0;
    int  rise_next = 0;
    int  shot_plan;
    bit  plan_valid = 1'b0;
    bit  stuck = 1'b0;
    int  fixed_plan = -1;

    task automatic rise_at(input real when);
        rise_next = rise_next + 1;
        rise_token <= #(when - $realtime) shot_number * 4 + (rise_next % 4);
    endtask

    always @(rise_token) begin
        if (rise_token / 4 == shot_number && rst_n && en && !clear) out = 1'b1;
    end

    always @(posedge clear or negedge en) begin
        if (!en) begin
            stuck = 1'b0;
            out <= #2 1'b0;
        end else if (!stuck) begin
            out <= #2 1'b0;
        end
    end

    // a stuck channel holds out high through clear
    int stick_token = 0;

    task automatic stick_at(input real when);
        stick_token <= #(when - $realtime) shot_number;
    endtask

    always @(stick_token) begin
        if (stick_token == shot_number && rst_n && en) begin
            stuck = 1'b1;
            out   = 1'b1;
        end
    end

    always @(posedge en) begin
        real start_time;
        real clear_time;
        real settle_time;
        real fire_time;
        int  wake_length;
        shot_number = shot_number + 1;
        shots       = shots + 1;
        shot_plan   = (fixed_plan >= 0) ? fixed_plan : pick(0, PlanCount - 1);
        plan_valid  = 1'b1;
        plan_shots[shot_plan] = plan_shots[shot_plan] + 1;
        start_time  = $realtime;
        clear_time  = start_time + (clear_edge - start_edge) * Period;
        settle_time = clear_time + ClearCycles * Period;
        fire_time   = settle_time + SettleCycles * Period;
        wake_length = clear_edge - start_edge;
        case (shot_plan)
            PlanInside:
                rise_at(fire_time + pick(0, shot_listen - 1) * Period + offset(0.5, 19.5));
            PlanFirst:
                rise_at(fire_time + offset(0.5, 3.0));
            PlanLast:
                rise_at(fire_time + (shot_listen - 1) * Period + offset(17.0, 19.5));
            PlanJustAfter:
                rise_at(fire_time + shot_listen * Period + offset(0.5, 3.0));
            PlanAfter:
                rise_at(fire_time + (shot_listen + 1 + pick(0, 2)) * Period + offset(0.5, 19.5));
            PlanBefore:
                rise_at(start_time + pick(0, wake_length - 1) * Period + offset(0.5, 19.5));
            PlanDuringClear:
                rise_at(clear_time + pick(0, ClearCycles - 1) * Period + offset(0.5, 19.5));
            PlanBeforeAndInside: begin
                rise_at(start_time + pick(0, wake_length - 1) * Period + offset(0.5, 19.5));
                rise_at(fire_time + pick(0, shot_listen - 1) * Period + offset(0.5, 19.5));
            end
            PlanStuck:
                stick_at(start_time + pick(0, wake_length - 1) * Period + offset(0.5, 19.5));
            PlanSettle:
                rise_at(settle_time + pick(0, SettleCycles - 1) * Period + offset(0.5, 19.5));
            default: ;
        endcase
    end

    function automatic bit plan_hits(input int plan);
        return plan == PlanInside || plan == PlanFirst || plan == PlanLast || plan == PlanBeforeAndInside;
    endfunction

    // triggers, counted from en rising
    int fires_in_shot = 0;
    int fires = 0;

    always @(posedge en) fires_in_shot = 0;

    // the plan alone decides hit or miss, apart from the model, and every shot fires once
    always @(negedge clk) begin
        if (checking && done && plan_valid) begin
            if (hit !== plan_hits(shot_plan))
                fail($sformatf("channel plan %0d gave hit = %b", shot_plan, hit));
            if (fires_in_shot != 1) fail($sformatf("%0d triggers in a shot", fires_in_shot));
            if (hit === 1'b1) hits = hits + 1;
            plan_valid = 1'b0;
        end
    end

    // clear width, trigger time and width, and recovery in time, apart from the model
    realtime clear_rise_time;
    realtime clear_fall_time;
    realtime fire_rise_time;
    realtime window_end_time;
    bit      window_known = 1'b0;
    bit      clear_fall_known = 1'b0;
    bit      reset_in_clear = 1'b0;
    bit      reset_in_fire = 1'b0;

    always @(posedge clear) begin
        clear_rise_time  = $realtime;
        reset_in_clear   = 1'b0;
        clear_fall_known = 1'b0;
        if (window_known && $realtime - window_end_time < RecoveryCycles * Period - 0.001)
            fail($sformatf("clear %0.1f ns after the last window", $realtime - window_end_time));
    end

    always @(negedge clear) begin
        if (!reset_in_clear && $realtime - clear_rise_time < 100.0)
            fail($sformatf("clear lasted %0.1f ns", $realtime - clear_rise_time));
        clear_fall_time  = $realtime;
        clear_fall_known = rst_n;
    end

    always @(posedge fire) begin
        fire_rise_time = $realtime;
        reset_in_fire  = 1'b0;
        fires          = fires + 1;
        fires_in_shot  = fires_in_shot + 1;
        if (!clear_fall_known)
            fail("fire rose with no clear before it in the shot");
        else if ($realtime - clear_fall_time < 200.0 ||
                 $realtime - clear_fall_time > SettleCycles * Period + 0.001)
            fail($sformatf("fire rose %0.1f ns after clear fell", $realtime - clear_fall_time));
        clear_fall_known = 1'b0;
        window_end_time  = $realtime + shot_listen * Period;
        window_known     = 1'b1;
    end

    always @(negedge fire) begin
        if (!reset_in_fire && ($realtime - fire_rise_time < FireCycles * Period - 0.001 ||
                               $realtime - fire_rise_time > FireCycles * Period + 0.001))
            fail($sformatf("fire lasted %0.1f ns", $realtime - fire_rise_time));
    end

    always @(negedge rst_n) begin
        reset_in_clear   = 1'b1;
        reset_in_fire    = 1'b1;
        window_known     = 1'b0;
        clear_fall_known = 1'b0;
        plan_valid       = 1'b0;
    end

    // stimulus, driven 2 ns after each rising edge
    task automatic step();
        @(posedge clk);
        #2;
    endtask

    task automatic scramble();
        wake_cycles   = pick(0, 255);
        listen_cycles = pick(0, 255);
    endtask

    task automatic send(input int wake, input int listen);
        request       = 1'b1;
        wake_cycles   = wake;
        listen_cycles = listen;
        step();
        request = 1'b0;
        scramble();
    endtask

    task automatic wait_idle();
        while (expect_busy || expect_en || model_active) step();
        step();
    endtask

    // reset is asserted 3 ns after an edge and released in the middle of a later period
    task automatic pulse_reset(input int extra_cycles);
        reset_phases[model_phase()] = reset_phases[model_phase()] + 1;
        if (model_queued) resets_with_request_held = resets_with_request_held + 1;
        #1 rst_n = 1'b0;
        repeat (extra_cycles) @(posedge clk);
        #11 rst_n = 1'b1;
        step();
    endtask

    task automatic shot(input int plan, input int wake, input int listen);
        fixed_plan = plan;
        send(wake, listen);
        wait_idle();
        fixed_plan = -1;
    endtask

    task automatic reset_in_phase(input int phase, input bit with_held);
        int wake;
        int listen;
        wake   = pick(1, 12);
        listen = pick(1, 12);
        send(wake, listen);
        if (with_held) send(pick(0, 20), pick(0, 20));
        while (model_phase() != phase) step();
        repeat (pick(0, 1)) if (model_phase() == phase) step();
        pulse_reset(pick(0, 2));
        wait_idle();
        repeat (pick(1, 3)) step();
    endtask

    task automatic traffic(input int length, input int request_permille, input int reset_permille);
        repeat (length) begin
            step();
            request = (pick(0, 999) < request_permille);
            if (request) begin
                wake_cycles   = pick_length();
                listen_cycles = pick_length();
            end else begin
                scramble();
            end
            if (pick(0, 9999) < reset_permille) pulse_reset(pick(0, 3));
        end
        request = 1'b0;
        wait_idle();
    endtask

    initial begin
        int lengths[6];
        lengths = '{0, 1, 2, 3, 17, 255};

        rst_n         = 1'b0;
        request       = 1'b0;
        wake_cycles   = 8'd0;
        listen_cycles = 8'd0;
        out           = 1'b0;
        @(posedge clk);
        #1 checking = 1'b1;
        repeat (3) step();
        #11 rst_n = 1'b1;
        step();

        // every channel plan over short and long programmed lengths
        for (int plan = 0; plan < PlanCount; plan++)
            for (int wake_index = 0; wake_index < 6; wake_index++)
                for (int listen_index = 0; listen_index < 6; listen_index++)
                    shot(plan, lengths[wake_index], lengths[listen_index]);

        // a request during a shot, with short wake so that recovery holds the next clear
        for (int round = 0; round < 40; round++) begin
            send(pick(0, 3), pick(0, 20));
            repeat (pick(0, 40)) step();
            send(pick(0, 3), pick(0, 20));
            if (round % 4 == 0) begin
                repeat (pick(0, 10)) step();
                send(pick(0, 255), pick(0, 255));
            end
            wait_idle();
        end

        // requests on the done cycle and on the cycle before it
        for (int round = 0; round < 40; round++) begin
            send(pick(0, 10), pick(0, 10));
            if (round % 3 == 2) send(pick(0, 10), pick(0, 10));
            if (round % 2 == 0) while (!expect_done) step();
            else while (!(model_active && edge_number == done_edge - 1)) step();
            send(pick(0, 10), pick(0, 10));
            wait_idle();
        end

        // back to back with request held high
        request = 1'b1;
        repeat (3000) begin
            wake_cycles   = pick_length();
            listen_cycles = pick_length();
            step();
        end
        request = 1'b0;
        wait_idle();

        // reset asserted in every state, with and without a held request
        for (int round = 0; round < 4; round++)
            for (int phase = 0; phase < PhaseCount; phase++) begin
                reset_in_phase(phase, 1'b0);
                if (phase != PhaseIdle) reset_in_phase(phase, 1'b1);
            end

        // random traffic
        traffic(60000, 5, 2);
        traffic(60000, 60, 5);
        traffic(60000, 400, 10);

        checking = 1'b0;

        for (int plan = 0; plan < PlanCount; plan++)
            if (plan_shots[plan] < 20) fail($sformatf("channel plan %0d ran %0d times", plan, plan_shots[plan]));
        for (int phase = 0; phase < PhaseCount; phase++)
            if (reset_phases[phase] < 4) fail($sformatf("reset in phase %0d ran %0d times", phase, reset_phases[phase]));
        if (resets_with_request_held < 4) fail("too few resets with a request held");
        if (held_requests < 20) fail("too few requests held during a shot");
        if (dropped_requests < 20) fail("too few requests dropped while one was held");
        if (requests_on_done < 20) fail("too few requests on the done cycle");
        if (requests_before_done < 20) fail("too few requests on the cycle before done");
        if (back_to_back < 20) fail("too few shots back to back");
        if (recovery_waits < 20) fail("too few clears held by the recovery time");
        if (zero_wake < 20 || zero_listen < 20) fail("too few zero lengths");
        if (longest_wake < 5 || longest_listen < 5) fail("too few lengths of 255");

        $display("cycles %0d, shots %0d, triggers %0d, hits %0d", cycles, shots, fires, hits);
        $display("shots by channel plan (none inside first last just-after after before during-clear before-and-inside stuck settle):");
        $display("  %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", plan_shots[0], plan_shots[1], plan_shots[2],
                 plan_shots[3], plan_shots[4], plan_shots[5], plan_shots[6], plan_shots[7], plan_shots[8],
                 plan_shots[9], plan_shots[10]);
        $display("resets by state (idle wake clear settle listen drain): %0d %0d %0d %0d %0d %0d, with a request held %0d",
                 reset_phases[0], reset_phases[1], reset_phases[2], reset_phases[3], reset_phases[4],
                 reset_phases[5], resets_with_request_held);
        $display("requests held %0d, dropped %0d, on done %0d, before done %0d, back to back %0d",
                 held_requests, dropped_requests, requests_on_done, requests_before_done, back_to_back);
        $display("clears held by recovery %0d, zero wake %0d, zero listen %0d, wake 255 %0d, listen 255 %0d",
                 recovery_waits, zero_wake, zero_listen, longest_wake, longest_listen);
        $display("failures = %0d", failures);
        $finish(0);
    end

    // the run is limited by cycle count; reaching the limit means a wait never ended
    initial begin
        #(CycleLimit * Period);
        $fatal(1, "cycle limit of %0d reached", CycleLimit);
    end

endmodule
