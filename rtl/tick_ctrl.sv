// Ready delay and tick clock gate of the wake-up timer, on the always-on supply VDDD.
module tick_ctrl (
    input  logic clk_timer,    // level_down output
    input  logic rst_n,
    input  logic enable,
    output logic ready,
    output logic tick
);

    // RESET SYNCHRONISER
    // One stage is enough, because the next sampling edge is a whole timer period away. A
    // second stage would only add leakage.
    logic reset_n;

    always_ff @(posedge clk_timer or negedge rst_n)
        if (!rst_n) reset_n <= 1'b0;
        else        reset_n <= 1'b1;

    // ENABLE SYNCHRONISER
    // Also one stage. Only the clock gate reads it, and its latch opens half a period later.
    logic enable_sync;

    always_ff @(posedge clk_timer or negedge reset_n)
        if (!reset_n) enable_sync <= 1'b0;
        else          enable_sync <= enable;

    // READY COUNT
    // The count wraps on after ready, because the gates that would stop it leak more than its
    // toggling costs at 1 kHz.
    logic [3:0] count;

    always_ff @(posedge clk_timer or negedge reset_n)
        if (!reset_n) begin
            count <= 4'd0;
            ready <= 1'b0;
        end else begin
            count <= count + 4'd1;
            ready <= ready | (&count);
        end

    // CLOCK GATE
    // The kit's integrated clock gate keeps its latch and AND together, so the flow times the
    // enable against the clock. Its latch has no reset and can power up high while clk_timer
    // is high. reset_n masks tick until then, because it can rise only after a low phase has
    // cleared the latch.
    logic gate_enable;
    wire  gated_clock;

    assign gate_enable = enable_sync & ready;

    sg13g2_lgcp_1 clock_gate (
        .CLK  (clk_timer),
        .GATE (gate_enable),
        .GCLK (gated_clock)
    );

    sg13g2_and2_1 reset_mask (
        .A (gated_clock),
        .B (reset_n),
        .X (tick)
    );

endmodule
