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
    real slope = 0.0328;    // V/ns
    int  ramp = 0;

    initial begin
        void'($value$plusargs("quench_slope=%f", slope));
        anode = 0.0;
        anode_slope = 0.0;
    end

    // Hold the anode at Vex while the SPAD conducts
    always @(posedge avalanche) begin
        ramp++;
        anode = vex;
        anode_slope = 0.0;
    end

    // Discharge at the sink's slope down to ground
    always @(negedge avalanche) begin
        ramp++;
        anode_slope = -slope;
        empty(ramp, anode / slope);
    end

    task automatic empty(int id, real delay);
        fork
            begin
                #(delay);
                if (id == ramp) begin
                    anode = 0.0;
                    anode_slope = 0.0;
                end
            end
        join_none
    endtask
endmodule

// Comparator against VREF
// EN rises a fixed delay after the anode passes VREF and falls a delay after it
// drops below, taken between the delays of a short and a long pulse.
module hpw_comparator_model (
    input  real  anode,
    input  real  anode_slope,
    output logic en
);
    real vref = 1.1;
    real rise = 0.63;           // ns
    real fall_short = 1.13;     // ns, at width_short
    real fall_long = 1.13;      // ns, at width_long
    real width_short = 4.0;
    real width_long = 64.0;

    logic above = 1'b0;
    int   crossing = 0;
    realtime above_since = 0;

    initial begin
        void'($value$plusargs("vref=%f", vref));
        void'($value$plusargs("comparator_rise=%f", rise));
        void'($value$plusargs("comparator_fall_short=%f", fall_short));
        void'($value$plusargs("comparator_fall_long=%f", fall_long));
        en = 1'b0;
    end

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
        if (above && anode_slope < 0.0) drop(crossing, (anode - vref) / -anode_slope);
    end

    task automatic drop(int id, real delay);
        fork
            begin
                #(delay);
                if (id == crossing) above = 1'b0;
            end
        join_none
    endtask

    // Delay each edge
    always @(posedge above) begin
        above_since = $realtime;
        en <= #(rise) 1'b1;
    end

    always @(negedge above) en <= #(fall_delay($realtime - above_since)) 1'b0;
endmodule

// Gated ring, latches and conversion flags
// theta is the ring's phase in stage delays: ph k is high while theta - k lies
// in (0, 4) modulo 8, and stage[k] takes theta from k to k + 1. The held ring
// sits at theta = 4.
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
    real start = 1.0;           // en rising to the ring's first transition, less stage[4]
    real freeze = 1.15;         // en falling to the frozen phase
    real done_delay = 0.6;      // en falling to done
    real wr_delay = 4.36;       // done to wr
    real latch_delay = 0.6;     // done to the latch outputs
    real clock_lag = 0.3;       // clock buffer edge after its phase's crossing, in stages
    real offset [8];            // latch offsets, in stages

    real     theta = 4.0;
    int      index = 4;
    realtime edge_time = 0;
    logic    frozen = 1'b0;
    logic    running = 1'b0;
    logic    strobed = 1'b0;
    int      ring_id = 0;
    int      next_index = 0;
    realtime next_edge = 0;
    int      conversion = 0;
    real     value;

    initial begin
        for (int k = 0; k < 8; k++) begin
            value = 0.2465;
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
        q = 8'h1e;
        hold();
    end

    function automatic logic phase_high(int k, real at);
        real x;
        x = at - k;
        while (x < 0.0) x += 8.0;
        while (x >= 8.0) x -= 8.0;
        return x > 0.0 && x < 4.0;
    endfunction

    // Hold the ring and clear the flags while arm is low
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

    // Start on en rising while armed
    always @(posedge en) if (arm && !busy) begin
        busy = 1'b1;
        release_ring(conversion);
    end

    task automatic release_ring(int id);
        fork
            begin
                #(start);
                if (id == conversion && !frozen) begin
                    index = 4;
                    edge_time = $realtime;
                    running = 1'b1;
                end
            end
        join_none
    endtask

    // Phase at a time, from the last transition reached
    function automatic real phase_at(realtime now);
        int      k;
        realtime t;
        k = index;
        t = edge_time;
        while (t + stage[k % 8] <= now) begin
            t += stage[k % 8];
            k++;
        end
        return k + (now - t) / stage[k % 8];
    endfunction

    // Step the ring from one clock transition to the next
    // ph0 and ph2 move at even transitions only, so the ring wakes once every
    // two stages, as its clock buffer passes the Schmitt threshold.
    always begin
        wait (running);
        ring_id = conversion;
        while (running && ring_id == conversion) begin
            next_index = (index + 2) % 8;
            next_edge = edge_time + stage[index] + stage[(index + 1) % 8];
            #(next_edge + clock_lag * stage[next_index] - $realtime);
            if (running && ring_id == conversion) begin
                index = next_index;
                edge_time = next_edge;
                case (index)
                    0: ck0 = 1'b1;
                    2: ck2 = 1'b1;
                    4: ck0 = 1'b0;
                    6: ck2 = 1'b0;
                endcase
            end
        end
    end

    // Resolve each latch on its pair of phases
    task automatic sample();
        for (int k = 0; k < 8; k++) q[k] = phase_high(k, theta + offset[k]);
    endtask

    // Freeze, strobe the latches and write on en falling
    always @(negedge en) if (busy && !done) finish(conversion);

    task automatic finish(int id);
        fork
            begin
                #(freeze);
                if (id == conversion) begin
                    if (running) theta = phase_at($realtime);
                    running = 1'b0;
                    frozen = 1'b1;
                    if (strobed) sample();
                end
            end
            begin
                #(done_delay);
                if (id == conversion) done = 1'b1;
                #(latch_delay);
                if (id == conversion) begin
                    strobed = 1'b1;
                    if (frozen) sample();
                end
            end
            begin
                #(done_delay + wr_delay);
                if (id == conversion) wr = 1'b1;
            end
        join_none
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
