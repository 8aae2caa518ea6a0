// Self-checking testbench for lifsynth_lock_detect with its Gray counter and sampler
`timescale 1ns / 1ps

module lock_detect_tb;

    localparam real REFERENCE_NS = 1000.0 / 104.0;
    localparam int  SETTLE = 1150;

    int passed = 0;
    int failed = 0;

    task automatic report(input string name, input bit ok, input string detail);
        if (ok) begin
            passed++;
            $display("PASS %s %s", name, detail);
        end else begin
            failed++;
            $display("FAIL %s %s", name, detail);
        end
    endtask

    logic        ref_clk = 1'b0;
    logic        div_clk = 1'b0;
    logic        rst_n;
    logic        closed = 1'b0;
    logic        clear = 1'b0;
    logic        rail = 1'b0;
    logic        rail_synced;
    logic [10:0] settle = 11'(SETTLE);
    logic [3:0]  gray, sampled, delta;
    logic        slip, locked, lost;

    lifsynth_gray_counter #(.WIDTH(4)) counter (.clk(div_clk), .rst_n(rst_n), .gray(gray));

    lifsynth_sync #(.WIDTH(4), .STAGES(2), .FALLING(1'b1)) sampler (
        .clk(ref_clk), .rst_n(rst_n), .d(gray), .q(sampled)
    );

    lifsynth_sync #(.WIDTH(1), .STAGES(2)) rail_sync (
        .clk(ref_clk), .rst_n(rst_n), .d(rail), .q(rail_synced)
    );

    lifsynth_lock_detect #(.WIDTH(4)) dut (
        .clk(ref_clk), .rst_n(rst_n), .div_gray(sampled), .closed(closed), .rail(rail_synced), .clear(clear),
        .settle(settle), .delta(delta), .slip(slip), .locked(locked), .lost(lost)
    );

    // Reference with a set duty cycle. Edge k rises at k*T, computed from
    // absolute time so that nothing drifts.
    real duty = 0.5;
    longint cycle = 0;

    initial begin
        forever begin
            #((real'(cycle) * REFERENCE_NS) - $realtime);
            ref_clk = 1'b1;
            #(duty * REFERENCE_NS);
            ref_clk = 1'b0;
            cycle++;
        end
    end

    // Divider edges around the rising reference edges, with modulator-like
    // dither, an optional extra or missing edge, or a steady frequency offset
    // (period_scale below 1), which makes the edges walk through the sample point.
    real dither_ns = 0.0;
    real offset_ns = 0.25;
    real period_scale = 1.0;
    bit  realign = 1'b0;
    int  extra_every = 0;
    bit  extra_once = 1'b0;
    bit  skip_once = 1'b0;
    int  seed = 7;

    task automatic pulse(input real width_ns);
        div_clk = 1'b1;
        #(width_ns);
        div_clk = 1'b0;
    endtask

    initial begin
        real    base_ns, when_ns, dither;
        longint k;
        base_ns = 4.0 * REFERENCE_NS + offset_ns;
        k = 0;
        forever begin
            dither = dither_ns * (2.0 * real'($urandom(seed) % 10001) / 10000.0 - 1.0);
            seed = seed + 1;
            when_ns = base_ns + dither;
            if (when_ns > $realtime) #(when_ns - $realtime);
            if (skip_once) skip_once = 1'b0;
            else pulse(1.0);
            k++;
            if (extra_once || (extra_every > 0 && k % extra_every == 0)) begin
                extra_once = 1'b0;
                #1.0;
                pulse(0.5);
            end
            if (realign) begin
                realign = 1'b0;
                base_ns = ($floor(base_ns / REFERENCE_NS) + 1.0) * REFERENCE_NS + offset_ns;
            end else begin
                base_ns = base_ns + REFERENCE_NS * period_scale;
            end
        end
    end

    // helpers
    task automatic close_loop();
        @(posedge ref_clk);
        #0.5;
        closed = 1'b1;
    endtask

    task automatic open_loop();
        @(posedge ref_clk);
        #0.5;
        closed = 1'b0;
    endtask

    // cycles from now until locked rises, or -1 within the limit
    task automatic cycles_to_lock(input int limit, output int cycles);
        cycles = -1;
        for (int n = 1; n <= limit; n++) begin
            @(posedge ref_clk);
            #0.5;
            if (locked) begin
                cycles = n;
                break;
            end
        end
    endtask

    // slip is combinational and is read at the edge that acts on it
    int slip_total = 0;
    always @(posedge ref_clk) if (slip) slip_total++;

    task automatic count_slips(input int span, output int slips, output int locked_cycles);
        int first;
        first = slip_total;
        locked_cycles = 0;
        for (int n = 0; n < span; n++) begin
            @(posedge ref_clk);
            #0.5;
            if (locked) locked_cycles++;
        end
        slips = slip_total - first;
    endtask

    // Extra edge after lock: lost within three reference cycles
    task automatic lost_latency(input string label);
        realtime injected;
        int      cycles;
        @(posedge ref_clk);
        #2.0;
        injected = $realtime;
        extra_once = 1'b1;
        cycles = 0;
        while (!lost && cycles < 10) begin
            @(ref_clk);
            #0.1;
            cycles++;
        end
        report({"lost ", label}, lost && ($realtime - injected) <= 3.0 * REFERENCE_NS,
               $sformatf("after %.2f reference cycles, locked %b", ($realtime - injected) / REFERENCE_NS,
                         locked));
    endtask

    task automatic clear_lost();
        clear = 1'b1;
        @(posedge ref_clk);
        #0.5;
        clear = 1'b0;
    endtask

    // The rail flag rises between clock edges, as an asynchronous input does.
    // locked and lost must follow it within three reference cycles.
    task automatic rail_latency(input string label);
        realtime raised;
        @(posedge ref_clk);
        #3.3;
        raised = $realtime;
        rail = 1'b1;
        while ((locked || !lost) && $realtime - raised < 10.0 * REFERENCE_NS) #0.1;
        report({"rail ", label}, !locked && lost && ($realtime - raised) <= 3.0 * REFERENCE_NS,
               $sformatf("locked low and lost after %.2f reference cycles", ($realtime - raised) / REFERENCE_NS));
    endtask

    int cycles, slips, locked_cycles;

    initial begin
        #0.5;
        rst_n = 1'b0;
        #20;
        rst_n = 1'b1;
        repeat (10) @(posedge ref_clk);

        // integer lock, no dither: settle + 64 cycles after closure
        close_loop();
        cycles_to_lock(3000, cycles);
        report("integer lock time", cycles >= SETTLE + 64 && cycles <= SETTLE + 67,
               $sformatf("locked %0d cycles after closure (settle + 64 = %0d)", cycles, SETTLE + 64));
        count_slips(2080, slips, locked_cycles);
        report("integer hold", slips == 0 && locked_cycles == 2080,
               $sformatf("%0d slips, locked %0d of 2080 cycles", slips, locked_cycles));
        lost_latency("integer");
        open_loop();
        @(posedge ref_clk);
        #0.5;
        report("open clears locked", !locked && lost, $sformatf("locked %b lost %b", locked, lost));
        clear = 1'b1;
        @(posedge ref_clk);
        #0.5;
        clear = 1'b0;
        report("clear", !lost, $sformatf("lost %b", lost));

        // fractional dither at three duty cycles
        for (int d = 0; d < 3; d++) begin
            duty = (d == 0) ? 0.5 : (d == 1) ? 0.35 : 0.65;
            dither_ns = 1.1;
            close_loop();
            cycles_to_lock(3000, cycles);
            count_slips(2080, slips, locked_cycles);
            report($sformatf("fractional lock duty %.2f", duty),
                   cycles >= SETTLE + 64 && cycles <= SETTLE + 67 && slips == 0 && locked_cycles == 2080,
                   $sformatf("locked after %0d cycles, then %0d slips, locked %0d of 2080 cycles (20 us)",
                             cycles, slips, locked_cycles));
            lost_latency($sformatf("fractional duty %.2f", duty));
            open_loop();
            clear = 1'b1;
            @(posedge ref_clk);
            #0.5;
            clear = 1'b0;
        end
        duty = 0.5;

        // missing edge after lock
        close_loop();
        cycles_to_lock(3000, cycles);
        @(posedge ref_clk);
        #2.0;
        skip_once = 1'b1;
        begin
            realtime start;
            start = $realtime;
            while (!lost && $realtime - start < 10.0 * REFERENCE_NS) #0.5;
            report("lost on missing edge", lost && $realtime - start <= 3.0 * REFERENCE_NS,
                   $sformatf("after %.2f reference cycles", ($realtime - start) / REFERENCE_NS));
        end
        open_loop();
        clear = 1'b1;
        @(posedge ref_clk);
        #0.5;
        clear = 1'b0;

        // a slip every 74 cycles never locks
        extra_every = 74;
        close_loop();
        count_slips(20000, slips, locked_cycles);
        report("slip every 74 cycles", locked_cycles == 0 && slips >= 20000 / 74 - 1,
               $sformatf("%0d slips, locked %0d of 20000 cycles", slips, locked_cycles));
        open_loop();
        extra_every = 0;

        // the same from a steady offset, each divider edge drifting through
        // the sample point in turn
        dither_ns = 1.1;
        period_scale = 73.0 / 74.0;
        close_loop();
        count_slips(20000, slips, locked_cycles);
        report("offset slipping every 74 cycles", locked_cycles == 0 && slips >= 20000 / 74 - 1,
               $sformatf("%0d slips, locked %0d of 20000 cycles", slips, locked_cycles));
        open_loop();
        period_scale = 1.0;
        realign = 1'b1;
        dither_ns = 0.0;
        repeat (4) @(posedge ref_clk);

        // A loop that keeps slipping after the wait has lost lock, although
        // it never had it.
        report("slipping after the wait sets lost", lost, $sformatf("lost %b", lost));
        clear_lost();

        // slip in the last 500 cycles of the wait: lock waits for 564 clean cycles
        close_loop();
        repeat (SETTLE - 100) @(posedge ref_clk);
        #2.0;
        extra_once = 1'b1;
        cycles_to_lock(3000, cycles);
        report("late slip in the wait", cycles >= 564 && cycles <= 568,
               $sformatf("locked %0d cycles after the slip (564 needed)", cycles));
        open_loop();

        // slip before the last 500: lock at settle + 64
        close_loop();
        repeat (300) @(posedge ref_clk);
        #2.0;
        extra_once = 1'b1;
        cycles_to_lock(3000, cycles);
        report("early slip in the wait", cycles + 300 >= SETTLE + 64 && cycles + 300 <= SETTLE + 67,
               $sformatf("locked %0d cycles after closure", cycles + 300));
        open_loop();

        // short wait
        settle = 11'd200;
        close_loop();
        cycles_to_lock(3000, cycles);
        report("short wait", cycles >= 264 && cycles <= 267,
               $sformatf("locked %0d cycles after closure (200 + 64)", cycles));

        lost_latency("short wait");
        cycles_to_lock(3000, cycles);
        report("relock short wait", cycles >= 264 && cycles <= 268 && lost,
               $sformatf("locked again %0d cycles later, lost %b", cycles, lost));
        open_loop();
        settle = 11'(SETTLE);
        clear = 1'b1;
        @(posedge ref_clk);
        #0.5;
        clear = 1'b0;

        // after a loss, locked comes back after 564 clean cycles and lost stays
        close_loop();
        cycles_to_lock(3000, cycles);
        lost_latency("default wait");
        cycles_to_lock(3000, cycles);
        report("relock after loss", cycles >= 564 && cycles <= 568 && lost,
               $sformatf("locked again %0d cycles later, lost %b", cycles, lost));
        open_loop();

        // open loop never locks
        count_slips(3000, slips, locked_cycles);
        report("open loop", locked_cycles == 0, $sformatf("locked %0d of 3000 cycles", locked_cycles));
        clear_lost();

        // rail flag while locked, integer and fractional
        close_loop();
        cycles_to_lock(3000, cycles);
        rail_latency("while locked");
        count_slips(2000, slips, locked_cycles);
        report("rail holds locked low", locked_cycles == 0 && slips == 0,
               $sformatf("locked %0d of 2000 cycles at the rail, %0d slips", locked_cycles, slips));
        rail = 1'b0;
        cycles_to_lock(3000, cycles);
        report("relock after the rail", cycles >= 564 && cycles <= 568 && lost,
               $sformatf("locked %0d cycles after the rail fell (564 needed), lost %b", cycles, lost));
        open_loop();
        clear_lost();

        dither_ns = 1.1;
        close_loop();
        cycles_to_lock(3000, cycles);
        rail_latency("while locked, fractional");
        rail = 1'b0;
        open_loop();
        clear_lost();
        dither_ns = 0.0;

        // rail from closure on: no lock, and lost once the wait is over
        rail = 1'b1;
        close_loop();
        repeat (SETTLE - 10) @(posedge ref_clk);
        #0.5;
        report("rail in the wait leaves lost low", !lost && !locked, $sformatf("lost %b locked %b", lost, locked));
        count_slips(6000, slips, locked_cycles);
        report("rail from closure", locked_cycles == 0 && lost && slips == 0,
               $sformatf("locked %0d of 6000 cycles, lost %b, %0d slips", locked_cycles, lost, slips));
        open_loop();
        rail = 1'b0;
        clear_lost();

        // a rail pulse late in the wait restarts the slip-free count
        close_loop();
        repeat (SETTLE - 100) @(posedge ref_clk);
        #3.3;
        rail = 1'b1;
        repeat (20) @(posedge ref_clk);
        #3.3;
        rail = 1'b0;
        cycles_to_lock(3000, cycles);
        report("rail late in the wait", cycles >= 564 && cycles <= 568 && !lost,
               $sformatf("locked %0d cycles after the rail fell (564 needed), lost %b", cycles, lost));
        open_loop();

        // the flag means nothing while the loop is open
        rail = 1'b1;
        repeat (100) @(posedge ref_clk);
        #0.5;
        report("rail with the loop open", !lost && !locked,
               $sformatf("lost %b locked %b", lost, locked));
        rail = 1'b0;
        repeat (4) @(posedge ref_clk);
        close_loop();
        cycles_to_lock(3000, cycles);
        report("lock after an open-loop rail", cycles >= SETTLE + 64 && cycles <= SETTLE + 67,
               $sformatf("locked %0d cycles after closure", cycles));
        open_loop();

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
