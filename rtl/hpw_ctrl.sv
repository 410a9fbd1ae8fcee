// haapulsewidth conversion control
`timescale 1ns/1ps

module hpw_ctrl #(
    parameter int WAKE_CYCLES = 24,
    parameter int START_PHASE = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       ack,
    input  logic       en,
    input  logic       ck0,
    input  logic       ck2,
    input  logic       busy,
    input  logic       wr,
    input  logic [7:0] q,
    output logic       arm,
    output logic       awake,
    output logic       ready,
    output logic [9:0] code
);

    // Reset: asserted at once, released on clk
    logic on_n;
    logic [1:0] on_sync;
    logic run_n;

    assign on_n = rst_n & enable;

    always_ff @(posedge clk or negedge on_n) begin
        if (!on_n) on_sync <= 2'b00;
        else       on_sync <= {on_sync[0], 1'b1};
    end

    assign run_n = on_sync[1];

    // Wake timer
    logic [4:0] timer;
    logic       timer_done;

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n)               timer <= '0;
        else if (!timer_done)     timer <= timer + 5'd1;
    end

    assign timer_done = (timer == 5'(WAKE_CYCLES));

    // Ring period counter with registered carry
    // The clear also takes run_n: ck0 is still while the ring is held, so the
    // counter must leave reset on an edge that the logic is sure to see.
    // The 128th period sets wrapped, an eighth count bit, and only an edge after
    // it sets overflow: near that edge the latches may still correct the count
    // down to 127 periods.
    logic       clear_n;
    logic [2:0] count_low;
    logic [3:0] count_high;
    logic       carry;
    logic       wrapped;
    logic       overflow;

    assign clear_n = busy & run_n;

    always_ff @(posedge ck0 or negedge clear_n) begin
        if (!clear_n) begin
            count_low  <= '0;
            count_high <= '0;
            carry      <= 1'b0;
            wrapped    <= 1'b0;
            overflow   <= 1'b0;
        end else begin
            count_low <= count_low + 3'd1;
            carry     <= (count_low == 3'd6);
            if (wrapped) overflow <= 1'b1;
            if (carry) begin
                count_high <= count_high + 4'd1;
                if (count_high == 4'hf) wrapped <= 1'b1;
            end
        end
    end

    // Quarter-period flag
    logic flag;

    always_ff @(posedge ck2 or negedge clear_n) begin
        if (!clear_n) flag <= 1'b0;
        else       flag <= ~flag;
    end

    // Fine phase: best match of the latches to a run of four ones
    function automatic logic [2:0] fine_phase(input logic [7:0] latches);
        logic [3:0] best_score;
        logic [2:0] best;
        logic [7:0] pattern;
        logic [3:0] score;
        best_score = '0;
        best = '0;
        for (int f = 0; f < 8; f++) begin
            pattern = '0;
            for (int k = 0; k < 4; k++) pattern[(f - k + 8) % 8] = 1'b1;
            score = '0;
            for (int k = 0; k < 8; k++) score = score + {3'b000, pattern[k] ~^ latches[k]};
            if (score > best_score) begin
                best_score = score;
                best = 3'(f);
            end
        end
        return best;
    endfunction

    // Count correction near a ph0 edge, code and saturation
    logic [2:0] fine;
    logic [7:0] periods;
    logic [8:0] periods_fixed;
    logic       parity_expected;
    logic [11:0] elapsed;
    logic [9:0]  code_next;

    assign fine = fine_phase(q);
    assign periods = {wrapped, count_high, count_low};

    always_comb begin
        periods_fixed = {1'b0, periods};
        parity_expected = (fine == 3'd0) ? ~flag : flag;
        if (fine == 3'd0 && count_low[0] != parity_expected)
            periods_fixed = periods_fixed + 9'd1;
        else if (fine == 3'd7 && count_low[0] != parity_expected && periods != 8'd0)
            periods_fixed = periods_fixed - 9'd1;
        elapsed = {periods_fixed, 3'b000} + 12'(fine);
        if (overflow || elapsed > 12'(1019 + START_PHASE)) code_next = 10'd1023;
        else if (elapsed < 12'(START_PHASE))                code_next = 10'd0;
        else                                                code_next = 10'(elapsed - 12'(START_PHASE));
    end

    // Result register and full flag
    logic full;
    logic clear_full;

    assign clear_full = ack | ~run_n;

    always_ff @(posedge wr or posedge clear_full) begin
        if (clear_full) full <= 1'b0;
        else            full <= 1'b1;
    end

    always_ff @(posedge wr or negedge run_n) begin
        if (!run_n)                  code <= '0;
        else if (!full)              code <= code_next;
    end

    // Ready through two flops into clk
    logic [1:0] ready_sync;

    always_ff @(posedge clk or posedge clear_full) begin
        if (clear_full) ready_sync <= 2'b00;
        else            ready_sync <= {ready_sync[0], full};
    end

    assign ready = ready_sync[1];

    // EN into clk
    logic [1:0] en_sync;

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) en_sync <= 2'b00;
        else        en_sync <= {en_sync[0], en};
    end

    // Arm after the timer, with ready low for a cycle and ack released
    logic ready_low;

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            ready_low <= 1'b0;
            arm       <= 1'b0;
            awake     <= 1'b0;
        end else begin
            ready_low <= ~ready & ~ack;
            if (ack || ready_sync != 2'b00)
                arm <= 1'b0;
            else if (timer_done && ready_low && (awake || !en_sync[1]))
                arm <= 1'b1;
            if (arm) awake <= 1'b1;
        end
    end

endmodule
