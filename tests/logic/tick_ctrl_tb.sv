// Self-checking testbench of tick_ctrl around a behavioural model of the timer clock.
`timescale 1ns/1ps

module tick_ctrl_tb;

    // POWER-UP ORDER
    // vddd_first holds clk_timer low until the timer runs, as level_down does with VDD off.
    // vddd_first_floating leaves it undriven instead, and vdd_first starts the timer before VDDD.
    string order;
    logic  force_unknown_gate;

    // SUPPLIES AND MCU SIDE
    logic vddd_up = 1'b0;
    logic vdd_up = 1'b0;
    logic clock_floats = 1'b0;
    logic mcu_rst_n = 1'b0;
    logic mcu_enable = 1'b0;
    logic timer_clock = 1'b0;    // clk_out of the timer

    // An unpowered VDDD leaves every input of the wrapper unknown.
    wire clk_timer = !vddd_up ? 1'bx : !vdd_up ? (clock_floats ? 1'bz : 1'b0) : timer_clock;
    wire rst_n     = vddd_up ? mcu_rst_n : 1'bx;
    wire enable    = vddd_up ? mcu_enable : 1'bx;
    wire ready;
    wire tick;

    tick_ctrl dut (
        .clk_timer (clk_timer),
        .rst_n     (rst_n),
        .enable    (enable),
        .ready     (ready),
        .tick      (tick)
    );

    // RESULTS
    int failures = 0;
    int unknown_outputs = 0;
    logic watching = 1'b0;     // outputs are checked from the moment VDDD is up
    int samples = 0;
    int ticks = 0;
    int reset_cuts = 0;
    int enable_changes = 0;
    int changes_on_edges = 0;
    int releases = 0;
    int releases_on_edges = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= 20)
            $display("FAIL at %0.6f ms: %s", $realtime / 1e6, message);
    endtask

    function automatic int unknown_bits(input logic [1:0] value);
        int count = 0;
        for (int i = 0; i < 2; i++)
            if (value[i] === 1'bx || value[i] === 1'bz)
                count++;
        return count;
    endfunction

    // TIMER MODEL
    // Half periods are drawn from 370 to 610 us, which spans the corners' frequencies and duty
    // cycles. The first four after VDD rises last up to 2 ms, as the oscillator starts. Edge
    // times are known one edge ahead, so the stimulus can land on them exactly.
    int clock_seed = 1;
    int half_periods = 0;
    realtime next_edge_time = -1.0;
    realtime last_rise_time = -1.0;
    realtime last_fall_time = -1.0;

    function automatic int half_period();
        half_periods++;
        if (half_periods <= 4)
            return 200000 + $unsigned($random(clock_seed)) % 1800000;
        return 370000 + $unsigned($random(clock_seed)) % 240001;
    endfunction

    initial begin : timer
        int delay;
        int following;
        wait (vdd_up);
        delay = half_period();
        next_edge_time = $realtime + delay;
        forever begin
            #(delay);
            following = half_period();
            next_edge_time = $realtime + following;
            if (timer_clock) last_fall_time = $realtime;
            else             last_rise_time = $realtime;
            timer_clock = !timer_clock;
            delay = following;
        end
    end

    function automatic logic on_rising_edge(input realtime at);
        return at == last_rise_time || (at == next_edge_time && !timer_clock);
    endfunction

    function automatic logic on_edge(input realtime at);
        return at == last_rise_time || at == last_fall_time || at == next_edge_time;
    endfunction

    // MCU ACTIONS
    int      edge_count = 0;       // rising edges since the release of rst_n
    realtime enable_change_time = -1.0;
    logic    enable_before_change;
    realtime release_time = -1.0;
    realtime reset_time = -1.0;
    logic    release_on_edge = 1'b0;
    logic    released = 1'b0;

    task automatic set_enable(input logic value);
        enable_before_change = mcu_enable;
        enable_change_time = $realtime;
        mcu_enable = value;
        enable_changes++;
        if (on_edge($realtime)) changes_on_edges++;
    endtask

    task automatic assert_reset();
        reset_time = $realtime;
        released = 1'b0;
        mcu_rst_n = 1'b0;
        #0.001;
        if ({ready, tick} !== 2'b00) fail($sformatf("ready, tick are %b just after reset", {ready, tick}));
    endtask

    task automatic release_reset();
        release_time = $realtime;
        release_on_edge = on_rising_edge($realtime);
        if (release_on_edge) releases_on_edges++;
        edge_count = 0;
        released = 1'b1;
        releases++;
        mcu_rst_n = 1'b1;
    endtask

    // REFERENCE MODEL
    // edge_count counts the rising edges after rst_n is released. The synchroniser lets the
    // first one go, so ready must be high after edge 17, and after edge 16 only if the release
    // coincided with an edge. tick in the high phase after edge k is enable at edge k-1 and
    // ready after edge k-1. An enable change on an edge may be seen either way.
    logic ready_before = 1'b0;
    logic enable_may_be_low = 1'b1;
    logic enable_may_be_high = 1'b0;

    always @(posedge timer_clock) begin : check_rise
        realtime edge_time;
        logic tick_may_be_high;
        logic tick_may_be_low;
        edge_time = $realtime;
        #0.001;
        if (vddd_up) begin
            if (!released || edge_time <= release_time) begin
                if ({ready, tick} !== 2'b00)
                    fail($sformatf("ready, tick are %b at an edge in reset", {ready, tick}));
            end else begin
                edge_count++;
                if (edge_count == 1) begin
                    ready_before = 1'b0;
                    enable_may_be_low = 1'b1;
                    enable_may_be_high = 1'b0;
                end

                tick_may_be_high = ready_before && enable_may_be_high;
                tick_may_be_low = !ready_before || enable_may_be_low;
                if (!(tick === 1'b1 && tick_may_be_high) && !(tick === 1'b0 && tick_may_be_low))
                    fail($sformatf("tick is %b after edge %0d, ready was %b and enable %0s",
                                   tick, edge_count, ready_before,
                                   enable_may_be_low && enable_may_be_high ? "on an edge" :
                                   enable_may_be_high ? "high" : "low"));

                if (edge_count >= 17 || (edge_count == 16 && release_on_edge)) begin
                    if (ready !== 1'b1 && !(edge_count == 16 && ready === 1'b0))
                        fail($sformatf("ready is %b after edge %0d", ready, edge_count));
                end else if (ready !== 1'b0) begin
                    fail($sformatf("ready is %b after edge %0d", ready, edge_count));
                end
                ready_before = ready;

                enable_may_be_high = mcu_enable;
                enable_may_be_low = !mcu_enable;
                if (enable_change_time == edge_time) begin
                    enable_may_be_high = 1'b1;
                    enable_may_be_low = 1'b1;
                end
            end
        end
    end

    always @(negedge timer_clock) begin
        #0.001;
        if (vddd_up && tick !== 1'b0)
            fail($sformatf("tick is %b in a low phase of the clock", tick));
    end

    // READY EDGES
    // ready may move only on a rising clock edge or with a reset.
    always @(ready)
        if (watching && $realtime != last_rise_time && $realtime != reset_time && $realtime != release_time)
            fail($sformatf("ready moves to %b away from a rising clock edge", ready));

    // PULSE WIDTH
    // Each tick must span exactly one high phase of the clock. Only a reset may cut one short,
    // and a reset on a rising edge may leave a tick of zero width.
    realtime tick_rise_time = -1.0;

    always @(tick)
        if (watching) begin
            if (tick === 1'b1) begin
                ticks++;
                tick_rise_time = $realtime;
                if ((!vdd_up || !released) && $realtime != reset_time)
                    fail("tick rises before both supplies are up and reset is released");
                if ($realtime != last_rise_time)
                    fail("tick rises away from a rising clock edge");
            end else if (tick === 1'b0 && tick_rise_time >= 0.0) begin
                if ($realtime == reset_time) begin
                    reset_cuts++;
                end else if (tick_rise_time != last_rise_time || $realtime != last_fall_time) begin
                    fail($sformatf("tick of %0.3f us in a high phase of %0.3f us",
                                   ($realtime - tick_rise_time) / 1e3,
                                   (last_fall_time - last_rise_time) / 1e3));
                end
                tick_rise_time = -1.0;
            end
        end

    // UNKNOWN OUTPUTS
    // Every change is checked, and every output bit is sampled each 7.3 us as well.
    always @(ready or tick)
        if (watching) unknown_outputs += unknown_bits({ready, tick});

    always begin
        #7300.25;
        if (watching) begin
            samples++;
            unknown_outputs += unknown_bits({ready, tick});
        end
    end

    // ENABLE STIMULUS
    // Changes land exactly on rising and falling edges, 10 ps to 20 ns from them, or anywhere.
    // Nothing lands 1 ps after an edge, where the model reads enable.
    int enable_seed = 7;
    logic stimulus_on = 1'b0;

    function automatic realtime near_offset();
        realtime offset;
        if ($unsigned($random(enable_seed)) % 3 == 0) return 0.0;
        offset = ($unsigned($random(enable_seed)) % 2000 + 1) * 0.01;
        return $random(enable_seed) < 0 ? -offset : offset;
    endfunction

    always begin : stimulus
        realtime target;
        wait (stimulus_on && vdd_up);
        case ($unsigned($random(enable_seed)) % 3)
            0: target = $realtime + 1000.0 + $unsigned($random(enable_seed)) % 3000000;
            1: begin
                @(negedge timer_clock);
                target = next_edge_time + near_offset();
            end
            default: begin
                @(posedge timer_clock);
                target = next_edge_time + near_offset();
            end
        endcase
        #(target - $realtime);
        if (stimulus_on) set_enable(!mcu_enable);
    end

    // WATCHDOG
    // A sequence that waits for a tick which never comes ends here as a failure.
    initial begin
        #1000000000;
        fail("the sequence did not finish within 1 s of simulated time");
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // SEQUENCES
    task automatic wait_rises(input int count);
        repeat (count) @(posedge timer_clock);
    endtask

    task automatic run_and_reset();
        // Steady ticks, then enable changes at every phase
        #30000000;
        stimulus_on = 1'b1;
        #150000000;

        // Reset in the high phase of a tick, released between edges
        wait (tick === 1'b1);
        #100000.25;
        assert_reset();
        #2300000.5;
        release_reset();
        #40000000;

        // Reset and release exactly on rising edges
        @(negedge timer_clock);
        #(next_edge_time - $realtime);
        assert_reset();
        wait_rises(3);
        @(negedge timer_clock);
        #(next_edge_time - $realtime);
        release_reset();
        #40000000;

        // Reset again while the count runs
        #($unsigned($random(enable_seed)) % 1000000 + 0.5);
        assert_reset();
        #1700000;
        release_reset();
        wait_rises(8);
        #123456.5;
        assert_reset();
        #900000;
        release_reset();
        #40000000;

        if (force_unknown_gate) begin
            force dut.gated_clock = 1'bx;
            #2000000;
            release dut.gated_clock;
        end
        #100000000;
    endtask

    initial begin
        if (unknown_bits(2'bx0) != 1 || unknown_bits(2'bzx) != 2 || unknown_bits(2'b10) != 0)
            fail("the unknown count misreads a known vector");
        if (!$value$plusargs("order=%s", order)) order = "";
        force_unknown_gate = $test$plusargs("force_unknown_gate");

        if (order == "vdd_first") begin
            clock_seed = 17;
            #100000;
            vdd_up = 1'b1;
            #4300000;
            // VDDD comes up in a high phase, where the clock gate's latch holds its power-up state
            wait (timer_clock === 1'b1);
            #1000.5;
            vddd_up = 1'b1;
            #0.25;
            watching = 1'b1;
            #2100000;
            release_reset();
            #3000000;
            set_enable(1'b1);
            run_and_reset();
        end else if (order == "vddd_first" || order == "vddd_first_floating") begin
            clock_seed = 11;
            if (order == "vddd_first_floating") begin
                clock_seed = 13;
                clock_floats = 1'b1;
            end
            #100000;
            vddd_up = 1'b1;
            #0.25;
            watching = 1'b1;
            #1100000;
            release_reset();
            #400000;
            set_enable(1'b1);
            #1500000;
            vdd_up = 1'b1;
            run_and_reset();
        end else begin
            fail($sformatf("unknown power-up order '%s'", order));
        end

        // COVERAGE
        if (ticks < 100) fail($sformatf("only %0d ticks were seen", ticks));
        if (enable_changes < 100) fail($sformatf("only %0d enable changes were made", enable_changes));
        if (changes_on_edges < 20) fail($sformatf("only %0d enable changes fell on edges", changes_on_edges));
        if (releases < 5) fail($sformatf("only %0d reset releases were made", releases));
        if (releases_on_edges < 1) fail("no reset release fell on a rising edge");
        if (reset_cuts < 1) fail("no reset fell in a tick");

        $display("order %s: %0d ticks, %0d enable changes (%0d on edges), %0d releases, %0d ticks cut by reset, %0d output samples",
                 order, ticks, enable_changes, changes_on_edges, releases, reset_cuts, samples);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
