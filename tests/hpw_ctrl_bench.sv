// Conversion control around the model
`timescale 1ns/1fs

module hpw_ctrl_bench;
    localparam int LAST_CODE = 1019;
    localparam int OVERRANGE = 1023;

    logic       clk = 1'b0, rst_n, enable = 1'b0, ack = 1'b0, avalanche = 1'b0;
    real        vex = 0.0;
    logic       arm, awake, ready, en;
    logic [9:0] code;

    hpw_model dut (.*);

    always #10 clk = ~clk;

    int  fine_periods [11] = '{0, 1, 2, 3, 9, 42, 63, 64, 100, 126, 127};
    int  crossing_periods [4] = '{1, 5, 42, 126};
    int  pair_periods [4] = '{1, 8, 64, 127};
    int  unequal_periods [4] = '{1, 17, 64, 127};
    real stage_scale [8] = '{0.92, 1.03, 0.97, 1.08, 1.01, 0.94, 1.06, 0.99};
    real afterpulse_delays [3] = '{2.0, 15.0, 70.0};

    int  failures = 0;
    int  checks = 0;
    real avalanche_time = 0.5;  // ns
    real hold;

    // Record the first EN edges of each conversion
    realtime en_rise = 0, en_fall = 0;
    int      en_rises = 0, en_falls = 0;

    always @(posedge en) begin
        if (en_rises == 0) en_rise = $realtime;
        en_rises++;
    end

    always @(negedge en) begin
        if (en_falls == 0) en_fall = $realtime;
        en_falls++;
    end

    // Keep the clock levels that the counter and flag last saw
    // The core model returns both clocks to their held levels when arm falls,
    // which comes before ready, so they are read at the write strobe.
    logic ck0_at_write, ck2_at_write;
    int   writes = 0;

    always @(posedge dut.core.wr) begin
        ck0_at_write = dut.core.ck0;
        ck2_at_write = dut.core.ck2;
        writes++;
    end

    // Report one check
    task automatic report(string name, bit ok, string detail);
        checks++;
        if (ok) begin
            $display("pass  %s", name);
        end else begin
            failures++;
            $display("FAIL  %s: %s", name, detail);
        end
    endtask

    // Walk the stage delays from the release to a phase
    function automatic real time_to_phase(real phase);
        real t;
        int  k;
        t = 0.0;
        k = 4;
        while (k + 1 <= phase) begin
            t += dut.core.stage[k % 8];
            k++;
        end
        return t + (phase - k) * dut.core.stage[k % 8];
    endfunction

    // Walk the stage delays for the phase after a running time
    function automatic real phase_after(real running);
        real t;
        int  k;
        t = 0.0;
        k = 4;
        if (running <= 0.0) return 4.0;
        while (t + dut.core.stage[k % 8] <= running) begin
            t += dut.core.stage[k % 8];
            k++;
        end
        return k + (running - t) / dut.core.stage[k % 8];
    endfunction

    // Count the expected code from the measured EN edges
    // A latch pair that reads the ring at an offset sees the phase moved by
    // that many stages, so its case is counted to that point.
    function automatic int expected_code(realtime rise, realtime fall, real read_offset = 0.0);
        real phase;
        int  count;
        phase = phase_after((fall + dut.core.freeze) - (rise + dut.core.start)) + read_offset;
        count = $rtoi($floor(phase)) - 4;
        if (count < 0) count = 0;
        return count > LAST_CODE ? OVERRANGE : count;
    endfunction

    // Find the EN width that freezes the ring at a phase
    function automatic real width_for_phase(real phase);
        return time_to_phase(phase) + dut.core.start - dut.core.freeze;
    endfunction

    // Find how long the anode must stay above VREF for an EN width
    // The rise delay follows the excess bias and the fall delay the time above
    // VREF, and the EN width grows with that time, so it is found by bisection.
    function automatic real time_above(real width);
        real low, high, above, bias, spad;
        low = 0.0;
        high = width + 20.0;
        repeat (60) begin
            above = (low + high) / 2.0;
            spad = above < 2.0 * avalanche_time ? above / 2.0 : avalanche_time;
            bias = dut.quench.vex_for_time(dut.comparator.vref, above, spad);
            if (above + dut.comparator.fall_delay(above)
                - dut.comparator.rise_delay(bias - dut.comparator.vref) < width) low = above;
            else high = above;
        end
        return above;
    endfunction

    // Set the avalanche and excess bias for an EN width
    // The shortest pulses need the anode above VREF for less than a normal
    // avalanche, so the bench SPAD conducts for half of that time instead.
    task automatic aim(real width);
        real above;
        above = time_above(width);
        hold = above < 2.0 * avalanche_time ? above / 2.0 : avalanche_time;
        vex = dut.quench.vex_for_time(dut.comparator.vref, above, hold);
    endtask

    // Fire the bench SPAD once
    task automatic fire(real width);
        aim(width);
        avalanche = 1'b1;
        #(hold) avalanche = 1'b0;
    endtask

    // Wait for arm, at most a number of clk cycles
    task automatic wait_arm(int cycles, output bit seen);
        seen = 1'b0;
        fork : arm_or_limit
            begin
                wait (arm);
                seen = 1'b1;
            end
            repeat (cycles) @(posedge clk);
        join_any
        disable arm_or_limit;
    endtask

    // Wait for ready, at most a number of clk cycles
    task automatic wait_ready(int cycles, output bit seen);
        seen = 1'b0;
        fork : ready_or_limit
            begin
                wait (ready);
                seen = 1'b1;
            end
            repeat (cycles) @(posedge clk);
        join_any
        disable ready_or_limit;
    endtask

    // Start a conversion 1 ns after arm, with the EN record cleared
    task automatic start(real width, output bit armed);
        wait_arm(200, armed);
        if (!armed) return;
        #1;
        en_rises = 0;
        en_falls = 0;
        fire(width);
    endtask

    // Convert one pulse and return the code, or -1 without a result
    task automatic convert(real width, output int got);
        bit armed, seen;
        got = -1;
        start(width, armed);
        if (!armed) return;
        wait_ready(int'(width / 20.0) + 20, seen);
        if (seen) got = code;
    endtask

    // Clear ready and wait for the core to be armed again
    task automatic acknowledge();
        bit armed;
        @(posedge clk) #1 ack = 1'b1;
        @(posedge clk) #1 ack = 1'b0;
        wait_arm(20, armed);
    endtask

    // Judge a code against the measured EN, and where the freeze landed
    // A case that misses its phase or its clock window fails as well, because
    // it no longer tests what its name says.
    task automatic judge(string name, int got, int clock = -1, logic level = 1'b0,
                         real read_offset = 0.0, real phase = -1.0);
        int    want;
        real   landed;
        logic  seen_level;
        bit    on_phase, in_window;
        string detail;
        want = expected_code(en_rise, en_fall, read_offset);
        landed = phase_after((en_fall + dut.core.freeze) - (en_rise + dut.core.start));
        on_phase = phase < 0.0 || (landed - phase < 0.01 && phase - landed < 0.01);
        seen_level = clock == 0 ? ck0_at_write : ck2_at_write;
        in_window = clock < 0 || seen_level === level;
        detail = $sformatf("width %.4f ns, expected %0d, got %0d", en_fall - en_rise, want, got);
        if (!on_phase)
            detail = {detail, $sformatf(", frozen at phase %.3f where %.3f was aimed", landed, phase)};
        if (!in_window)
            detail = {detail, $sformatf(", ck%0d %b at the write where %b was aimed", clock, seen_level, level)};
        report(name, got == want && on_phase && in_window, detail);
    endtask

    // Freeze the ring at a phase and judge the code
    task automatic freeze_at(string name, real phase, int clock = -1, logic level = 1'b0,
                             real read_offset = 0.0);
        int got;
        convert(width_for_phase(phase), got);
        judge(name, got, clock, level, read_offset, phase);
        acknowledge();
    endtask

    // Freeze before, inside and after the clock window of one crossing
    // A phase_edge of 0 or 2 is the rising crossing of ph0 or ph2 (clock ck0
    // or ck2), and 4 or 6 is its falling one.
    task automatic crossing(string name, real phase, int phase_edge);
        int   clock;
        logic old_level;
        real  lag;
        clock = phase_edge % 4;
        old_level = phase_edge >= 4;
        lag = dut.core.clock_lag < dut.core.threshold ? dut.core.clock_lag : dut.core.threshold;
        freeze_at({name, ", just before"}, phase - 0.1, clock, old_level);
        if (lag > 0.0) freeze_at({name, ", mid-edge"}, phase + lag / 2.0, clock, old_level);
        freeze_at({name, ", past the clock"}, phase + (lag + 1.0) / 2.0, clock, ~old_level);
    endtask

    // Raise enable and follow the wake until awake, counting clk edges
    task automatic wake(string name, output int arm_edge, output int awake_edge,
                        output bit result, output realtime arm_time);
        int edges;
        arm_edge = -1;
        awake_edge = -1;
        result = 1'b0;
        arm_time = 0;
        edges = 0;
        enable = 1'b1;
        while (awake_edge < 0 && edges < 4 * dut.ctrl.WAKE_CYCLES) begin
            @(posedge clk);
            edges++;
            #0.1;
            if (arm && arm_edge < 0) begin
                arm_edge = edges;
                arm_time = $realtime;
            end
            if (awake && awake_edge < 0) awake_edge = edges;
            if (ready) result = 1'b1;
        end
        report({name, ", arm only after the wake timer"}, arm_edge > dut.ctrl.WAKE_CYCLES,
               $sformatf("arm at clk edge %0d, timer of %0d", arm_edge, dut.ctrl.WAKE_CYCLES));
        report({name, ", awake after arm"}, awake_edge > arm_edge && arm_edge > 0,
               $sformatf("arm at clk edge %0d, awake at %0d", arm_edge, awake_edge));
        report({name, ", no result during the wake"}, !result, "ready rose");
    endtask

    // Freeze in the middle of every fine phase of one period
    // EN pulses shorter than 1 ns are left out, as the comparator does not
    // give them, and with them the earliest phases of period 0.
    task automatic fine_phases(string name, int period);
        real phase;
        for (int fine = 0; fine < 8; fine++) begin
            phase = 8 * period + fine + 0.5;
            if (phase > 4.0 && width_for_phase(phase) >= 1.0)
                freeze_at($sformatf("%s fine %0d at period %0d", name, fine, period), phase);
        end
    endtask

    initial begin
        int      got, first, arm_edge, awake_edge, plain_arm_edge;
        bit      result, armed, seen, held;
        realtime arm_time;
        real     stages [8];
        real     width, saved;

        // Reset after time zero so that every flop sees the edge
        #0.001 rst_n = 1'b0;
        #40 rst_n = 1'b1;

        $display("  .. wake sequence");
        fork
            begin
                #200;
                en_rises = 0;
                en_falls = 0;
                fire(30.0);
            end
        join_none
        wake("first wake with a pulse in the timer", plain_arm_edge, awake_edge, result, arm_time);
        report("pulse in the timer gives no conversion", writes == 0 && !ready,
               $sformatf("%0d writes", writes));

        $display("  .. fine phases");
        foreach (fine_periods[i]) fine_phases("tt ring,", fine_periods[i]);

        $display("  .. ph0 and ph2 crossings");
        foreach (crossing_periods[i])
            for (int phase_edge = 0; phase_edge < 8; phase_edge += 2)
                crossing($sformatf("ph%0d %0s at period %0d", phase_edge % 4,
                                   phase_edge < 4 ? "rising" : "falling", crossing_periods[i]),
                         8 * crossing_periods[i] + phase_edge, phase_edge);

        $display("  .. carries into the high counter");
        for (int m = 1; m < 16; m++)
            crossing($sformatf("carry into the high counter at %0d periods", 8 * m), 64 * m, 0);
        crossing("overflow at 128 periods", 1024, 0);

        $display("  .. full scale and overrange");
        freeze_at("last code before full scale", 1023.5);
        freeze_at("first transition past full scale", 1024.5);
        freeze_at("overrange at 1100 stages", 1100.5);
        freeze_at("overrange past a second counter wrap", 2100.5);
        convert(300.0, got);
        judge("overrange with a 300 ns pulse", got);
        acknowledge();

        // Move both clocks ahead of their crossings for the downward correction
        $display("  .. one-count correction with the clock early");
        saved = dut.core.clock_lag;
        dut.core.clock_lag = -0.3;
        for (int n = 1; n <= 128; n++)
            if (n <= 3 || n % 8 == 0) begin
                freeze_at($sformatf("clock early, count one ahead at period %0d", n),
                          8 * n - 0.15, 0, 1'b1);
                if (n <= 3 || n == 64)
                    freeze_at($sformatf("clock early, still held at period %0d", n),
                              8 * n - 0.5, 0, 1'b0);
            end
        dut.core.clock_lag = saved;

        // Make the latches of the ph0 pair read half a stage early
        $display("  .. one-count correction with the ph0 latch pair early");
        dut.core.offset[0] = -0.5;
        dut.core.offset[4] = -0.5;
        foreach (pair_periods[i]) begin
            freeze_at($sformatf("ph0 pair early, past the clock at period %0d", pair_periods[i]),
                      8 * pair_periods[i] + 0.4, 0, 1'b1, -0.5);
            freeze_at($sformatf("ph0 pair early, mid-edge at period %0d", pair_periods[i]),
                      8 * pair_periods[i] + 0.15, 0, 1'b0, -0.5);
        end
        dut.core.offset[0] = 0.0;
        dut.core.offset[4] = 0.0;

        // Spread the stage delays by up to 8 percent
        $display("  .. unequal stage delays");
        foreach (stages[k]) stages[k] = dut.core.stage[k];
        foreach (stages[k]) dut.core.stage[k] = stages[k] * stage_scale[k];
        foreach (unequal_periods[i]) fine_phases("unequal ring,", unequal_periods[i]);
        crossing("unequal ring, ph0 rising at period 33", 8 * 33, 0);
        crossing("unequal ring, ph2 rising at period 33", 8 * 33 + 2, 2);
        foreach (stages[k]) dut.core.stage[k] = stages[k];

        // Let the comparator's fall delay grow with the width
        $display("  .. comparator fall delay that follows the width");
        saved = dut.comparator.fall_long;
        dut.comparator.fall_long = 1.45;
        fine_phases("slow long fall,", 2);
        fine_phases("slow long fall,", 30);
        dut.comparator.fall_long = saved;

        // Fire again while the anode is still above VREF
        $display("  .. afterpulses");
        start(20.0, armed);
        #8 fire(20.0);
        wait_ready(40, seen);
        width = en_fall - en_rise;
        report("afterpulse on a high EN extends it", seen && en_rises == 1 && width > 27.0,
               $sformatf("width %.4f ns, %0d EN rises", width, en_rises));
        judge("afterpulse on a high EN, code follows the longer EN", seen ? code : -1);
        acknowledge();

        // Fire again after EN fell, before and after the write and ready
        foreach (afterpulse_delays[i]) begin
            first = writes;
            start(24.0 + i, armed);
            wait (en_falls > 0);
            #(afterpulse_delays[i]) fire(40.0);
            wait_ready(40, seen);
            got = seen ? code : -1;
            wait (en_falls > 1);
            repeat (5) @(posedge clk);
            judge($sformatf("afterpulse %.0f ns after EN fell is locked out", afterpulse_delays[i]), got);
            report($sformatf("afterpulse %.0f ns after EN fell, one write with code and ready held",
                             afterpulse_delays[i]),
                   writes - first == 1 && ready && code == got,
                   $sformatf("%0d writes, ready %b, code %0d then %0d", writes - first, ready, got, code));
            acknowledge();
        end

        // Hold a result for 20 cycles without ack
        $display("  .. ack and re-arm");
        convert(31.3, got);
        judge("result before ack", got);
        held = 1'b1;
        repeat (20) begin
            @(posedge clk);
            #1 if (!ready || code != got || arm) held = 1'b0;
        end
        report("ready and the code held for 20 cycles without ack, arm low", held,
               $sformatf("ready %b, arm %b, code %0d", ready, arm, code));

        // Strobe a second write with other latch outputs while the result waits
        // The core model never writes twice, so the strobe is forced at the
        // control's own inputs to reach its write block.
        force dut.ctrl.q = {dut.core.q[3:0], dut.core.q[7:4]};
        force dut.ctrl.wr = 1'b1;
        #1 release dut.ctrl.wr;
        release dut.ctrl.q;
        #1 report("second write strobe while a result waits leaves the code", ready && code == got,
                  $sformatf("ready %b, code %0d then %0d", ready, got, code));

        // Fire while ack holds the core unarmed
        @(posedge clk) #1 ack = 1'b1;
        #1 report("ack clears ready at once", !ready, "ready still high");
        first = writes;
        en_rises = 0;
        fire(12.0);
        repeat (15) @(posedge clk);
        report("pulse while unarmed gives no result", !ready && !arm && writes == first && en_rises == 1,
               $sformatf("ready %b, arm %b, %0d writes", ready, arm, writes - first));

        // Release ack and fire 1 ns after arm rises
        #1 ack = 1'b0;
        wait_arm(10, armed);
        report("arm returns after ack is released", armed, "arm stayed low");
        report("code kept through the unarmed pulse", code == got, $sformatf("code %0d", code));
        convert(9.7, got);
        judge("avalanche 1 ns after arming gives a new result", got);
        acknowledge();

        // Drop enable 20 ns into a 60 ns pulse
        $display("  .. enable dropped mid-pulse");
        first = writes;
        start(60.0, armed);
        #20 enable = 1'b0;
        #1 report("arm falls with enable", !arm && !awake, $sformatf("arm %b, awake %b", arm, awake));
        wait (en_falls > 0);
        repeat (10) @(posedge clk);
        report("enable dropped mid-pulse gives no result", !ready && writes == first && code == 0,
               $sformatf("ready %b, %0d writes, code %0d", ready, writes - first, code));
        wake("wake after enable returns", arm_edge, awake_edge, result, arm_time);
        convert(17.1, got);
        judge("first conversion after the wake", got);
        acknowledge();

        // Hold EN high across the end of the wake timer
        $display("  .. EN high at the end of the wake timer");
        enable = 1'b0;
        repeat (3) @(posedge clk);
        fork
            begin
                repeat (dut.ctrl.WAKE_CYCLES - 8) @(posedge clk);
                #3;
                en_rises = 0;
                en_falls = 0;
                fire(300.0);
            end
        join_none
        first = writes;
        wake("wake with EN high at the timer's end", arm_edge, awake_edge, result, arm_time);
        report("EN high at the timer's end delays arm",
               en_falls > 0 && arm_time > en_fall && arm_edge > plain_arm_edge,
               $sformatf("arm at clk edge %0d (%0d without EN), EN fell at %.1f ns, arm at %.1f ns",
                         arm_edge, plain_arm_edge, en_fall, arm_time));
        report("the pulse that rose before arming gives no result", writes == first && !ready,
               $sformatf("%0d writes", writes - first));
        convert(44.4, got);
        judge("conversion after the delayed arm", got);
        acknowledge();

        $display("%0d passed, %0d failed", checks - failures, failures);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

    // Stop a bench that hangs, with the hang counted
    initial begin
        #2000000;
        $display("FAIL  the bench did not finish within 2 ms of simulated time");
        failures++;
        checks++;
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end
endmodule
