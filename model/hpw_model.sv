// haapulsewidth real-number model
`timescale 1ns/1fs

// Quench sink on the SPAD anode
// The anode is a piecewise-linear real: its value at the last event and its
// slope until the next one.
module hpw_quench_model (
    input  logic avalanche,
    input  real  vex,
    output real  anode,
    output real  anode_slope
);
    real slope = 0.0326;        // V/ns
    real drop = 0.0484;         // V, step down as the SPAD stops, at 0 V excess bias
    real drop_gain = 0.0159;    // V/V, its growth with the excess bias
    int  ramp = 0;
    int  empty = 0;

    initial begin
        void'($value$plusargs("quench_slope=%f", slope));
        void'($value$plusargs("quench_drop=%f", drop));
        void'($value$plusargs("quench_drop_gain=%f", drop_gain));
        anode = 0.0;
        anode_slope = 0.0;
    end

    // Excess bias that keeps the anode above a level for a time, with the
    // SPAD conducting for the first part of it
    function automatic real vex_for_time(real level, real above, real conducting);
        return (level + drop + slope * (above - conducting)) / (1.0 - drop_gain);
    endfunction

    // Hold the anode at Vex while the SPAD conducts
    always @(posedge avalanche) begin
        ramp++;
        anode = vex;
        anode_slope = 0.0;
    end

    // Discharge at the sink's slope down to ground
    // Each ramp carries its own number, so an avalanche during a ramp cancels
    // the end of the one before.
    always @(negedge avalanche) begin
        ramp++;
        anode = anode - drop - drop_gain * anode;
        anode_slope = -slope;
        empty <= #(anode / slope) ramp;
    end

    always @(empty) if (empty == ramp) begin
        anode = 0.0;
        anode_slope = 0.0;
    end
endmodule

// Comparator against VREF
// EN rises after the anode passes VREF, by a delay that falls with the
// overdrive as a + b / overdrive, and falls after the anode drops below, by a
// delay taken between those of a short and a long pulse. Each pair of delays
// comes from a short and a long avalanche.
module hpw_comparator_model (
    input  real  anode,
    input  real  anode_slope,
    output logic en
);
    real vref = 1.1;
    real rise_short = 1.146;        // ns, at overdrive_short
    real rise_long = 0.617;         // ns, at overdrive_long
    real overdrive_short = 0.4;     // V
    real overdrive_long = 1.9;      // V
    real fall_short = 1.1;          // ns, at width_short
    real fall_long = 1.1;           // ns, at width_long
    real width_short = 10.55;       // ns above VREF
    real width_long = 55.8;

    logic    above = 1'b0;
    int      crossing = 0;
    int      below = 0;
    realtime above_since = 0;

    initial begin
        void'($value$plusargs("vref=%f", vref));
        void'($value$plusargs("comparator_rise_short=%f", rise_short));
        void'($value$plusargs("comparator_rise_long=%f", rise_long));
        void'($value$plusargs("comparator_overdrive_short=%f", overdrive_short));
        void'($value$plusargs("comparator_overdrive_long=%f", overdrive_long));
        void'($value$plusargs("comparator_fall_short=%f", fall_short));
        void'($value$plusargs("comparator_fall_long=%f", fall_long));
        void'($value$plusargs("comparator_width_short=%f", width_short));
        void'($value$plusargs("comparator_width_long=%f", width_long));
        en = 1'b0;
    end

    function automatic real rise_delay(real overdrive);
        real b;
        b = (rise_short - rise_long) / (1.0 / overdrive_short - 1.0 / overdrive_long);
        return rise_long + b * (1.0 / overdrive - 1.0 / overdrive_long);
    endfunction

    function automatic real fall_delay(real width);
        real x;
        x = (width - width_short) / (width_long - width_short);
        if (x < 0.0) x = 0.0;
        if (x > 1.0) x = 1.0;
        return fall_short + x * (fall_long - fall_short);
    endfunction

    // Find the VREF crossing from the anode's value and slope
    always @(anode or anode_slope) begin
        crossing++;
        above = anode > vref;
        if (above && anode_slope < 0.0) below <= #((anode - vref) / -anode_slope) crossing;
    end

    always @(below) if (below == crossing) above = 1'b0;

    // Delay each edge
    always @(posedge above) begin
        above_since = $realtime;
        en <= #(rise_delay(anode - vref)) 1'b1;
    end

    always @(negedge above) en <= #(fall_delay($realtime - above_since)) 1'b0;
endmodule

// Gated ring, latches and conversion flags
// theta is the ring's phase in stage delays: ph k is high while theta - k lies
// in (0, 4) modulo 8, and stage[k] takes theta from k to k + 1. The held ring
// sits at theta = 4. All eight delays scale with the time since EN rose, by a
// table of relative periods (+period_at=NS,... and +period_scale=...), linear
// between its points and flat beyond its ends.
module hpw_core_model (
    input  logic       en,
    input  logic       arm,
    output logic [7:0] q,
    output logic       ck0,
    output logic       ck2,
    output logic       busy,
    output logic       done,
    output logic       wr
);
    real stage [8];
    real start = 1.322;         // en rising to the release at phase 4
    real freeze = 1.261;        // en falling to the frozen phase
    real done_delay = 1.021;    // en falling to done
    real wr_delay = 5.645;      // done to wr
    real latch_delay = 0.6;     // done to the latch outputs
    real clock_lag = 1.264;     // clock edge after its phase's crossing, in stages
    real threshold = 0.3;       // Schmitt decision after the crossing, in stages
    real offset [8];            // latch offsets, in stages
    real period_at [$];         // ns after EN rose
    real period_scale [$];      // period there, over the mean of stage[]
    real parsed [$];

    real     theta = 4.0;
    int      index = 4;
    realtime edge_time = 0;
    realtime en_rose = 0;
    logic    frozen = 1'b0;
    logic    running = 1'b0;
    logic    strobed = 1'b0;
    int      conversion = 0;
    int      released = 0, frozen_at = 0, done_at = 0, strobe_at = 0, written_at = 0;
    int      next_index = 0;
    realtime next_edge = 0;
    real     decide = 0.0;
    real     value;

    initial begin
        for (int k = 0; k < 8; k++) begin
            value = 0.249;
            void'($value$plusargs($sformatf("stage%0d=%%f", k), value));
            stage[k] = value;
            value = 0.0;
            void'($value$plusargs($sformatf("latch_offset%0d=%%f", k), value));
            offset[k] = value;
        end
        void'($value$plusargs("start=%f", start));
        void'($value$plusargs("freeze=%f", freeze));
        void'($value$plusargs("done_delay=%f", done_delay));
        void'($value$plusargs("wr_delay=%f", wr_delay));
        void'($value$plusargs("latch_delay=%f", latch_delay));
        void'($value$plusargs("clock_lag=%f", clock_lag));
        void'($value$plusargs("clock_threshold=%f", threshold));
        read_table();
        q = 8'h1e;
        hold();
    end

    // Read the period table
    task automatic read_table();
        string text;
        if ($value$plusargs("period_at=%s", text)) begin
            read_list(text);
            period_at = parsed;
        end
        if ($value$plusargs("period_scale=%s", text)) begin
            read_list(text);
            period_scale = parsed;
        end
        if (period_at.size() != period_scale.size()) begin
            $display("error: +period_at has %0d points and +period_scale %0d",
                     period_at.size(), period_scale.size());
            $finish(1);
        end
        for (int i = 1; i < period_at.size(); i++)
            if (period_at[i] <= period_at[i - 1]) begin
                $display("error: +period_at must rise, point %0d does not", i);
                $finish(1);
            end
        foreach (period_scale[i])
            if (period_scale[i] <= 0.0) begin
                $display("error: +period_scale point %0d is not positive", i);
                $finish(1);
            end
    endtask

    // Read a comma-separated list of numbers into parsed
    task automatic read_list(string text);
        int first;
        real value;
        parsed.delete();
        first = 0;
        for (int i = 0; i <= text.len(); i++)
            if (i == text.len() || text[i] == ",") begin
                if ($sscanf(text.substr(first, i - 1), "%f", value) != 1) begin
                    $display("error: '%s' is not a list of numbers", text);
                    $finish(1);
                end
                parsed.push_back(value);
                first = i + 1;
            end
    endtask

    // Relative period at a time after EN rose
    function automatic real scale(realtime since);
        int last;
        last = period_at.size() - 1;
        if (last < 0) return 1.0;
        if (since <= period_at[0]) return period_scale[0];
        if (since >= period_at[last]) return period_scale[last];
        for (int i = 1; i <= last; i++)
            if (since < period_at[i])
                return period_scale[i - 1] + (period_scale[i] - period_scale[i - 1])
                       * (since - period_at[i - 1]) / (period_at[i] - period_at[i - 1]);
        return period_scale[last];
    endfunction

    // Delay of stage k for a step that starts at a time
    function automatic real delay(int k, realtime at);
        return stage[k % 8] * scale(at - en_rose);
    endfunction

    function automatic logic phase_high(int k, real at);
        real x;
        x = at - k;
        while (x < 0.0) x += 8.0;
        while (x >= 8.0) x -= 8.0;
        return x > 0.0 && x < 4.0;
    endfunction

    // Phase at a time, from the last transition reached
    function automatic real phase_at(realtime now);
        int      k;
        realtime t;
        k = index;
        t = edge_time;
        while (t + delay(k, t) <= now) begin
            t += delay(k, t);
            k++;
        end
        return k + (now - t) / delay(k, t);
    endfunction

    // Hold the ring and clear the flags while arm is low
    // Every conversion has its own number, and each delayed step below checks
    // it, so nothing left over from one conversion acts on the next.
    task automatic hold();
        conversion++;
        busy = 1'b0;
        done = 1'b0;
        wr = 1'b0;
        frozen = 1'b0;
        running = 1'b0;
        strobed = 1'b0;
        theta = 4.0;
        index = 4;
        ck0 = 1'b0;
        ck2 = 1'b1;
    endtask

    always @(negedge arm) hold();

    // Release the ring on en rising while armed
    always @(posedge en) if (arm && !busy) begin
        busy = 1'b1;
        en_rose = $realtime;
        released <= #(start) conversion;
    end

    always @(released) if (released == conversion && !frozen) begin
        index = 4;
        edge_time = $realtime;
        running = 1'b1;
    end

    // Step the ring from one clock decision to the next
    // ph0 and ph2 move only at even phases, so the ring wakes once every two
    // stages, as the phase passes its Schmitt buffer's threshold. A freeze
    // before that leaves the clock where it was; after it, the edge follows
    // at the clock lag.
    always begin
        wait (running);
        while (running) begin
            next_index = (index + 2) % 8;
            next_edge = edge_time + delay(index, edge_time);
            next_edge = next_edge + delay(index + 1, next_edge);
            decide = clock_lag < threshold ? clock_lag : threshold;
            #(next_edge + decide * delay(next_index, next_edge) - $realtime);
            if (running) begin
                index = next_index;
                edge_time = next_edge;
                case (index)
                    0: ck0 <= #((clock_lag - decide) * delay(0, next_edge)) 1'b1;
                    2: ck2 <= #((clock_lag - decide) * delay(2, next_edge)) 1'b1;
                    4: ck0 <= #((clock_lag - decide) * delay(4, next_edge)) 1'b0;
                    6: ck2 <= #((clock_lag - decide) * delay(6, next_edge)) 1'b0;
                endcase
            end
        end
    end

    // Freeze, strobe the latches and write on en falling
    // A freeze measured before EN falls freezes at once, at the phase that the
    // ring had that long before.
    always @(negedge en) if (busy && !done && !frozen) begin
        frozen_at <= #(freeze > 0.0 ? freeze : 0.0) conversion;
        done_at <= #(done_delay) conversion;
        strobe_at <= #(done_delay + latch_delay) conversion;
        written_at <= #(done_delay + wr_delay) conversion;
    end

    always @(frozen_at) if (frozen_at == conversion) begin
        if (running) theta = phase_at($realtime + (freeze < 0.0 ? freeze : 0.0));
        running = 1'b0;
        frozen = 1'b1;
        if (strobed) sample();
    end

    always @(done_at) if (done_at == conversion) done = 1'b1;

    always @(strobe_at) if (strobe_at == conversion) begin
        strobed = 1'b1;
        if (frozen) sample();
    end

    always @(written_at) if (written_at == conversion) wr = 1'b1;

    // Resolve each latch on its pair of phases
    task automatic sample();
        for (int k = 0; k < 8; k++) q[k] = phase_high(k, theta + offset[k]);
    endtask
endmodule

// Macro
module hpw_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       ack,
    input  logic       avalanche,
    input  real        vex,
    output logic       arm,
    output logic       awake,
    output logic       ready,
    output logic [9:0] code,
    output logic       en
);
    real        anode, anode_slope;
    logic [7:0] q;
    logic       ck0, ck2, busy, done, wr;

    hpw_quench_model quench (.avalanche, .vex, .anode, .anode_slope);
    hpw_comparator_model comparator (.anode, .anode_slope, .en);
    hpw_core_model core (.en, .arm, .q, .ck0, .ck2, .busy, .done, .wr);
    hpw_ctrl ctrl (.clk, .rst_n, .enable, .ack, .en, .ck0, .ck2, .busy, .wr, .q,
                   .arm, .awake, .ready, .code);
endmodule
