// haapulsewidth model runs
`timescale 1ns/1fs

module hpw_model_run;
    logic       clk = 1'b0, rst_n = 1'b0, enable = 1'b0, ack = 1'b0, avalanche = 1'b0;
    real        vex = 0.0;
    logic       arm, awake, ready, en;
    logic [9:0] code;

    real  hold = 0.5;           // ns the SPAD conducts
    real  values [$];
    int   hits [1024];
    int   conversions = 0;
    real  en_rise = 0, en_width = 0;

    hpw_model dut (.*);

    always #10 clk = ~clk;

    always @(posedge en) en_rise = $realtime;
    always @(negedge en) en_width = $realtime - en_rise;

    // Excess bias that gives an EN width, from the model's own parameters
    // The rise delay follows the excess bias and the fall delay the time above
    // VREF, and the EN width grows with that time, so it is found by bisection.
    function automatic real vex_for_width(real width);
        real low, high, above, bias;
        low = hold;
        high = width + 20.0;
        repeat (60) begin
            above = (low + high) / 2.0;
            bias = dut.quench.vex_for_time(dut.comparator.vref, above, hold);
            if (above + dut.comparator.fall_delay(above)
                - dut.comparator.rise_delay(bias - dut.comparator.vref) < width) low = above;
            else high = above;
        end
        return dut.quench.vex_for_time(dut.comparator.vref, above, hold);
    endfunction

    // Convert one avalanche at an excess bias
    task automatic convert(real bias, output int result);
        wait (arm);
        #2 vex = bias;
        avalanche = 1'b1;
        #(hold) avalanche = 1'b0;
        fork : result_or_timeout
            wait (ready);
            begin
                #2000;
                $display("error: no result for an excess bias of %.4f V", bias);
                $finish(1);
            end
        join_any
        disable result_or_timeout;
        result = code;
        conversions++;
        @(posedge clk) #1 ack = 1'b1;
        wait (!arm && !ready);
        @(posedge clk) #1 ack = 1'b0;
    endtask

    initial begin
        string list;
        real from, to, step;
        int result;

        #0.001 rst_n = 1'b0;
        #40 rst_n = 1'b1;
        enable = 1'b1;

        if ($value$plusargs("vex=%s", list)) begin
            dut.core.read_list(list);
            values = dut.core.parsed;
            foreach (values[i]) begin
                convert(values[i], result);
                $display("vex = %.4f V  width = %.4f ns  code = %0d", values[i], en_width, result);
            end
        end else if ($value$plusargs("width=%s", list)) begin
            dut.core.read_list(list);
            values = dut.core.parsed;
            foreach (values[i]) begin
                convert(vex_for_width(values[i]), result);
                $display("width = %.4f ns  vex = %.4f V  code = %0d", en_width, vex, result);
            end
        end else if ($value$plusargs("density_step=%f", step)) begin
            from = 1.5;
            to = 1032.0 * 0.25;
            void'($value$plusargs("density_from=%f", from));
            void'($value$plusargs("density_to=%f", to));
            for (real width = from; width <= to; width += step) begin
                convert(vex_for_width(width), result);
                hits[result]++;
            end
            for (int k = 0; k < 1024; k++) $display("hits %0d %0d", k, hits[k]);
        end else begin
            $display("error: give +vex=LIST, +width=LIST or +density_step=NS");
            $finish(1);
        end
        $display("conversions = %0d", conversions);
        $finish;
    end
endmodule
