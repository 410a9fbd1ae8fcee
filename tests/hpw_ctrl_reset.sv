// Conversion control out of reset
`timescale 1ns/1ps

module hpw_ctrl_reset;
    logic       clk = 1'b0, rst_n = 1'b1, enable = 1'b1, ack = 1'b0, en = 1'b0;
    logic       ck0 = 1'b0, ck2 = 1'b1, busy = 1'b0, wr = 1'b0;
    logic [7:0] q = 8'h1e;
    logic       arm, awake, ready;
    logic [9:0] code;

    hpw_ctrl dut (.*);

    always #10 clk = ~clk;

    bit sampling = 1'b0;
    int samples = 0;
    int unknown_outputs = 0;

    // Count one sample of the outputs
    // The XOR reduction is x for any bit that is x or z. Icarus 13 gives 1 for
    // $isunknown of every concatenation, known or not, so it is not used.
    task automatic sample(string where);
        samples++;
        if ((^{arm, awake, ready, code}) === 1'bx) begin
            unknown_outputs++;
            $display("FAIL  %s at %.3f ns: arm %b, awake %b, ready %b, code %b",
                     where, $realtime, arm, awake, ready, code);
        end
    endtask

    // Sample at every clk edge
    always @(clk) if (sampling) sample("clk edge");

    // Sample every output change once its time step has settled
    // Flops that share an edge update one by one within the step, so an
    // immediate sample would count a neighbour that has not moved yet.
    always @(arm or awake or ready or code)
        if (sampling) fork
            #0.001 sample("output change");
        join_none

    // Wait for awake, at most three wake timers
    task automatic wait_awake(string name);
        repeat (3 * dut.WAKE_CYCLES) begin
            @(posedge clk);
            #1;
            if (awake === 1'b1) begin
                $display("  .. %s: awake at %.0f ns", name, $realtime);
                return;
            end
        end
        $fatal(1, "%s: awake never rose, so the wake sequence was not covered", name);
    endtask

    initial begin
        // Assert the reset between clk edges
        #3 rst_n = 1'b0;
        sampling = 1'b1;
        $display("  .. reset asserted at %.0f ns", $realtime);

        // Release it and follow the wake
        #44 rst_n = 1'b1;
        $display("  .. reset released at %.0f ns", $realtime);
        wait_awake("first wake");
        repeat (4) @(posedge clk);

        // Power down through enable and wake again
        #3 enable = 1'b0;
        $display("  .. enable low at %.0f ns", $realtime);
        repeat (3) @(posedge clk);
        #3 enable = 1'b1;
        $display("  .. enable high at %.0f ns", $realtime);
        wait_awake("second wake");
        repeat (4) @(posedge clk);

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("samples = %0d", samples);
        $finish;
    end
endmodule
