// Self-checking sequence testbench for lifsynth_ctrl around a behavioural VCO and divider
`timescale 1ns / 1ps

module ctrl_tb;

    localparam real REFERENCE_NS = 1000.0 / 104.0;
    localparam real TWO_TO_24 = 16777216.0;

    // behavioural VCO: band centres 10 MHz apart, Kv rising as f^3
    localparam real BAND0_MHZ = 1760.0;
    localparam real BAND_STEP_MHZ = 10.0;
    localparam real KV_AT_1842 = 60.0;
    localparam real VINT_LOW = 0.25;
    localparam real VINT_HIGH = 0.95;
    localparam real KV_TARGET_MHZ_PER_V = 24.375 / (0.6 * 0.625);
    localparam real RAIL_MARGIN = 0.05;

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

    function automatic real log2_real(input real value);
        return $ln(value) / $ln(2.0);
    endfunction

    // device
    logic        ref_clk = 1'b0;
    logic        rst_n;
    logic        div_clk = 1'b0;
    logic [2:0]  addr = '0;
    logic        write = 1'b0;
    logic [31:0] wdata = '0;
    logic [31:0] rdata;
    logic        en, close, hold, locked, lost, cal_done, cal_fail;
    logic [1:0]  vpre_sel;
    logic [3:0]  band;
    logic [5:0]  trimp, trimi;
    logic [4:0]  p;
    logic        vint_rail = 1'b0;

    lifsynth_ctrl dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .div_clk(div_clk), .vint_rail(vint_rail), .addr(addr), .write(write),
        .wdata(wdata), .rdata(rdata), .en(en), .close(close), .hold(hold), .vpre_sel(vpre_sel),
        .band(band), .trimp(trimp), .trimi(trimi), .p(p), .locked(locked), .lost(lost),
        .cal_done(cal_done), .cal_fail(cal_fail)
    );

    // reference, from absolute time
    longint reference_cycle = 0;
    initial begin
        forever begin
            #((real'(reference_cycle) * REFERENCE_NS) - $realtime);
            ref_clk = 1'b1;
            #(REFERENCE_NS / 2.0);
            ref_clk = 1'b0;
            reference_cycle++;
        end
    end

    function automatic real next_reference_edge(input real after_ns);
        return ($floor(after_ns / REFERENCE_NS) + 1.0) * REFERENCE_NS;
    endfunction

    // channel as programmed
    int  channel_int = 17;
    int  channel_frac = 0;
    bit  channel_fractional = 1'b0;

    function automatic real channel_ratio();
        return real'(channel_int) + (channel_fractional ? real'(channel_frac) / TWO_TO_24 : 0.0);
    endfunction

    function automatic real channel_mhz();
        return 104.0 * channel_ratio();
    endfunction

    function automatic real band_mhz(input int b);
        return BAND0_MHZ + BAND_STEP_MHZ * real'(b);
    endfunction

    function automatic real kv(input real megahertz);
        real scale;
        scale = megahertz / 1842.0;
        return KV_AT_1842 * scale * scale * scale;
    endfunction

    function automatic real vco_mhz(input int b, input real volts);
        return band_mhz(b) + kv(band_mhz(b)) * (volts - 0.6);
    endfunction

    function automatic real tap_volts(input logic [1:0] select);
        return (select == 2'd1) ? 0.3 : (select == 2'd2) ? 0.9 : 0.6;
    endfunction

    function automatic real needed_volts(input int b);
        return 0.6 + (channel_mhz() - band_mhz(b)) / kv(band_mhz(b));
    endfunction

    function automatic int nearest_band(input real megahertz);
        int best;
        best = 0;
        for (int b = 1; b < 16; b++)
            if ((band_mhz(b) - megahertz) ** 2 < (band_mhz(best) - megahertz) ** 2) best = b;
        return best;
    endfunction

    // VCO and divider. Open, the divider period is p VCO cycles at the
    // preset's frequency. Closed and within reach, the first edge is put
    // 250 ps after a reference edge and the VCO then runs at exactly N times
    // the reference, so only the modulator moves the edges. Closed out of
    // reach, vint sits at its limit and the loop slips. The rail flag follows
    // vint as the analog comparator would, unless the bench forces it.
    bit  extra_edge = 1'b0;
    bit  rail_forced = 1'b0;
    real current_mhz = 0.0;
    real vint_volts = 0.6;

    always @(vint_volts, rail_forced)
        vint_rail = rail_forced || vint_volts < VINT_LOW + RAIL_MARGIN || vint_volts > VINT_HIGH - RAIL_MARGIN;

    task automatic pulse(input real width_ns);
        div_clk = 1'b1;
        #(width_ns);
        div_clk = 1'b0;
    endtask

    initial begin
        real last_ns, next_ns, period_mhz, volts;
        bit  aligned;
        int  ratio;
        aligned = 1'b0;
        forever begin
            if (en !== 1'b1) begin
                div_clk = 1'b0;
                aligned = 1'b0;
                current_mhz = 0.0;
                wait (en === 1'b1);
                #1000.0;
                last_ns = $realtime;
                ratio = 8;
            end

            if (close && !hold && needed_volts(int'(band)) >= VINT_LOW
                    && needed_volts(int'(band)) <= VINT_HIGH) begin
                period_mhz = channel_mhz();
                vint_volts = needed_volts(int'(band));
                if (!aligned) next_ns = next_reference_edge($realtime) + 0.25;
                else next_ns = last_ns + real'(ratio) * 1000.0 / period_mhz;
                aligned = 1'b1;
            end else begin
                aligned = 1'b0;
                if (hold) volts = tap_volts(vpre_sel);
                else if (close) volts = (needed_volts(int'(band)) < VINT_LOW) ? VINT_LOW : VINT_HIGH;
                else volts = 0.6;
                vint_volts = volts;
                period_mhz = vco_mhz(int'(band), volts);
                next_ns = last_ns + real'(ratio) * 1000.0 / period_mhz;
            end
            current_mhz = period_mhz;

            if (next_ns > $realtime) #(next_ns - $realtime);
            last_ns = next_ns;
            if (en === 1'b1) begin
                div_clk = 1'b1;
                #0.1;
                // a ratio the divider cannot take is counted below
                ratio = (p < 5'd8) ? 8 : int'(p);
                #1.0;
                div_clk = 1'b0;
                if (extra_edge) begin
                    extra_edge = 1'b0;
                    #1.0;
                    pulse(0.5);
                end
            end
        end
    end

    // monitors
    int p_wrong_in_window = 0;
    always @(posedge div_clk) begin
        #0.05;
        if (dut.counting && p !== 5'd8) p_wrong_in_window++;
    end

    // p and every ratio handed to the divider domain stay within 8 to 31
    int p_out_of_range = 0;
    int ratio_out_of_range = 0;
    always @(posedge div_clk) begin
        #0.05;
        if (p < 5'd8) p_out_of_range++;
    end
    always @(dut.ratio_toggle) begin
        if (dut.ratio_int < 5'd8 || (dut.ratio_fractional && (dut.ratio_int < 5'd11 || dut.ratio_int > 5'd27)))
            ratio_out_of_range++;
    end

    int  count_checks = 0;
    int  count_errors = 0;
    real worst_count_error = 0.0;
    always @(posedge ref_clk) begin
        if (dut.counting && dut.timer_done) begin
            real expected, error;
            int  window;
            window = (vpre_sel == 2'd0) ? 416 : 520;
            expected = current_mhz * real'(window) * REFERENCE_NS / 8000.0;
            error = real'(dut.count_total) - expected;
            if (error < 0.0) error = -error;
            if (error > worst_count_error) worst_count_error = error;
            if (error >= 1.0) count_errors++;
            count_checks++;
        end
    end

    int low_tap_cycles = 0, high_tap_cycles = 0;
    always @(posedge ref_clk) begin
        if (vpre_sel == 2'd1) low_tap_cycles++;
        if (vpre_sel == 2'd2) high_tap_cycles++;
    end

    int close_rises = 0, lock_rises = 0, en_rises = 0;
    always @(posedge close) close_rises++;
    always @(posedge locked) lock_rises++;
    always @(posedge en) en_rises++;

    int slips = 0;
    always @(posedge ref_clk) if (dut.lock_detect.slip) slips++;

    // register port
    task automatic write_register(input logic [2:0] where, input logic [31:0] value);
        @(negedge ref_clk);
        addr = where;
        wdata = value;
        write = 1'b1;
        @(negedge ref_clk);
        write = 1'b0;
        wdata = '0;
    endtask

    task automatic read_register(input logic [2:0] where, output logic [31:0] value);
        @(negedge ref_clk);
        addr = where;
        #1.0;
        value = rdata;
    endtask

    task automatic program_channel(input real megahertz, input bit fractional);
        real ratio;
        ratio = megahertz / 104.0;
        channel_int = int'($floor(ratio));
        channel_frac = fractional ? int'($floor((ratio - $floor(ratio)) * TWO_TO_24 + 0.5)) : 0;
        channel_fractional = fractional;
        write_register(3'd1, 32'(channel_int));
        write_register(3'd2, 32'(channel_frac));
    endtask

    task automatic start(input bit fractional);
        write_register(3'd0, fractional ? 32'd6 : 32'd5);
    endtask

    // waits bounded by reference cycles
    task automatic wait_for_calibration(input int limit, output int cycles);
        cycles = -1;
        for (int n = 1; n <= limit; n++) begin
            @(posedge ref_clk);
            if (cal_done || cal_fail) begin
                cycles = n;
                break;
            end
        end
    endtask

    task automatic wait_for_lock(input int limit, output int cycles);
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

    // expected trim for the chosen band, from the model's Kv and the counts
    function automatic real exact_steps(input int b);
        return 32.0 * log2_real(24.375 / (kv(band_mhz(b)) * 0.6 * 0.625));
    endfunction

    // loop gain against its target, Kv * Icp / (Kv_target * Icp_nominal)
    function automatic real gain_ratio(input int b, input int code);
        return kv(band_mhz(b)) * (2.0 ** ((real'(code) - 32.0) / 32.0)) / KV_TARGET_MHZ_PER_V;
    endfunction

    logic [31:0] value;
    int          cycles, close_cycle, lock_cycle, cold_code, cold_band, slips_before;
    longint      start_cycle;
    real         steps, gain;

    initial begin
        // reset with every input driven
        #0.5;
        rst_n = 1'b0;
        #200;
        report("outputs in reset", en === 1'b0 && close === 1'b0 && hold === 1'b0
               && locked === 1'b0 && lost === 1'b0 && cal_done === 1'b0 && cal_fail === 1'b0
               && band === 4'd8 && trimp === 6'd32 && trimi === 6'd32 && p === 5'd8,
               $sformatf("en %b close %b hold %b band %0d trim %0d p %0d", en, close, hold,
                         band, trimp, p));
        rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);

        // registers
        read_register(3'd3, value);
        report("SETTLE default", value == 32'd1150, $sformatf("%0d", value));
        read_register(3'd1, value);
        report("INT default", value == 32'd17, $sformatf("%0d", value));
        write_register(3'd2, 32'hFFFF_FFFF);
        read_register(3'd2, value);
        report("FRAC is 24 bits", value == 32'h00FF_FFFF, $sformatf("%h", value));
        write_register(3'd4, 32'hFFFF_FFFF);
        read_register(3'd4, value);
        report("STATUS is read only", value == {18'd0, 6'd32, 4'd8, 4'd0}, $sformatf("%h", value));
        // band 11, trim 50, en 1, close 0, hold 1, vpre_sel 2, each with its override
        value = 32'd11 | (32'd1 << 4) | (32'd50 << 5) | (32'd1 << 11) | (32'd1 << 12)
              | (32'd1 << 14) | (32'd2 << 15) | (32'd1 << 17);
        write_register(3'd5, value);
        read_register(3'd5, value);
        report("FORCE read back", value == 32'h0003_5E5B, $sformatf("%h", value));
        report("FORCE drives outputs", band == 4'd11 && trimp == 6'd50 && trimi == 6'd50
               && en == 1'b1 && close == 1'b0 && hold == 1'b1 && vpre_sel == 2'd2,
               $sformatf("band %0d trim %0d en %b close %b hold %b vpre %0d",
                         band, trimp, en, close, hold, vpre_sel));
        write_register(3'd5, 32'd0);
        report("FORCE released", band == 4'd8 && trimp == 6'd32 && close == 1'b0, "");

        // cold start, fractional, 1842.0 MHz
        program_channel(1842.0, 1'b1);
        start_cycle = reference_cycle;
        start(1'b1);
        wait_for_calibration(6000, cycles);
        cold_band = int'(band);
        cold_code = int'(trimp);
        steps = exact_steps(cold_band);
        report("cold start calibrates", cal_done && !cal_fail && band == 4'(nearest_band(1842.0)),
               $sformatf("band %0d (nearest %0d), %.2f us after start", band, nearest_band(1842.0),
                         real'(reference_cycle - start_cycle) * REFERENCE_NS / 1000.0));
        report("cold trim", int'(trimp) - (32.0 + steps) <= 2.1 && (32.0 + steps) - int'(trimp) <= 2.1
               && trimi == trimp, $sformatf("code %0d, exact %.2f from the model's Kv", trimp, 32.0 + steps));
        gain = gain_ratio(cold_band, cold_code);
        report("cold Kv*Icp", gain > 0.93 && gain < 1.07, $sformatf("%.3f of target", gain));
        read_register(3'd6, value);
        report("Kv counts", value[10:0] < value[26:16]
               && real'(value[26:16] - value[10:0]) > kv(band_mhz(cold_band)) * 0.375 - 2.0
               && real'(value[26:16] - value[10:0]) < kv(band_mhz(cold_band)) * 0.375 + 2.0,
               $sformatf("%0d at v_lo, %0d at v_hi, model span %.2f", value[10:0], value[26:16],
                         kv(band_mhz(cold_band)) * 0.375));
        report("Kv windows at both taps", low_tap_cycles >= 572 && high_tap_cycles >= 572,
               $sformatf("%0d cycles at v_lo, %0d at v_hi", low_tap_cycles, high_tap_cycles));
        report("p is 8 in every window", p_wrong_in_window == 0 && count_checks == 6,
               $sformatf("%0d divider cycles wrong over %0d windows", p_wrong_in_window, count_checks));
        report("counts exact to one", count_errors == 0,
               $sformatf("worst %.3f counts from f*T over %0d windows", worst_count_error, count_checks));

        for (int n = 0; n < 100 && close !== 1'b1; n++) @(posedge ref_clk);
        close_cycle = int'(reference_cycle);
        wait_for_lock(3000, cycles);
        lock_cycle = int'(reference_cycle);
        report("cold start locks", cycles > 0 && lock_cycle - close_cycle >= 1150 + 64
               && lock_cycle - close_cycle <= 1150 + 67 && !hold && vpre_sel == 2'd0,
               $sformatf("locked %0d cycles after closure, %.2f us after start",
                         lock_cycle - close_cycle,
                         real'(reference_cycle - start_cycle) * REFERENCE_NS / 1000.0));
        slips_before = slips;
        repeat (2080) @(posedge ref_clk);
        report("fractional lock holds 20 us", locked && !lost && slips == slips_before && lock_rises == 1,
               $sformatf("locked %b lost %b slips %0d", locked, lost, slips - slips_before));
        read_register(3'd4, value);
        report("STATUS in lock", value == {18'd0, trimp, band, 4'b0101}, $sformatf("%h", value));

        // hop up 37.8 MHz: band search only, lower pump current
        low_tap_cycles = 0;
        high_tap_cycles = 0;
        program_channel(1879.8, 1'b1);
        start_cycle = reference_cycle;
        start(1'b1);
        repeat (3) @(posedge ref_clk);
        report("hop opens the loop", !locked && !close && hold && en && !cal_done, "");
        wait_for_calibration(4000, cycles);
        steps = real'(dut.trim.level_cal) / 65536.0 + 96.0 * log2_real(17.71153846 / channel_ratio());
        report("hop up", cal_done && band == 4'(nearest_band(1879.8)) && int'(trimp) < cold_code
               && (int'(trimp) == 32 + int'($floor(steps + 0.5))) && low_tap_cycles == 0
               && high_tap_cycles == 0,
               $sformatf("band %0d, code %0d from %0d (rescaled level %.3f), %0d cycles at the Kv taps",
                         band, trimp, cold_code, steps, low_tap_cycles + high_tap_cycles));
        gain = gain_ratio(int'(band), int'(trimp));
        report("hop Kv*Icp", gain > 0.93 && gain < 1.07, $sformatf("%.3f of target", gain));
        wait_for_lock(4000, cycles);
        report("hop locks", cycles > 0, $sformatf("%.2f us after start",
               real'(reference_cycle - start_cycle) * REFERENCE_NS / 1000.0));

        // hop back
        program_channel(1842.0, 1'b1);
        start(1'b1);
        wait_for_calibration(4000, cycles);
        wait_for_lock(4000, cycles);
        report("hop back", locked && int'(band) == cold_band && int'(trimp) == cold_code,
               $sformatf("band %0d code %0d (cold start %0d, %0d)", band, trimp, cold_band, cold_code));

        // one extra divider cycle
        @(posedge ref_clk);
        #2.0;
        extra_edge = 1'b1;
        begin
            realtime injected;
            @(posedge div_clk);
            injected = $realtime;
            while (!lost && $realtime - injected < 10.0 * REFERENCE_NS) #0.5;
            report("extra divider cycle", lost && !locked
                   && $realtime - injected <= 3.0 * REFERENCE_NS,
                   $sformatf("lost %.2f reference cycles after the edge",
                             ($realtime - injected) / REFERENCE_NS));
        end
        read_register(3'd4, value);
        report("STATUS lost", value[1:0] == 2'b10, $sformatf("%h", value));

        // integer mode, by a hop, p steady at INT
        program_channel(1872.0, 1'b0);
        start(1'b0);
        repeat (2) @(posedge ref_clk);
        report("start clears lost", !lost, "");
        wait_for_calibration(4000, cycles);
        wait_for_lock(4000, cycles);
        begin
            int wrong;
            wrong = 0;
            repeat (2000) begin
                @(posedge div_clk);
                #0.2;
                if (p !== 5'd18) wrong++;
            end
            report("integer mode", locked && wrong == 0 && band == 4'(nearest_band(1872.0)),
                   $sformatf("p wrong in %0d of 2000 cycles, band %0d", wrong, band));
        end

        // the rail flag, raised between clock edges, drops locked and sets lost
        @(posedge ref_clk);
        #3.3;
        rail_forced = 1'b1;
        begin
            realtime raised;
            raised = $realtime;
            while ((locked || !lost) && $realtime - raised < 10.0 * REFERENCE_NS) #0.1;
            report("rail while locked", !locked && lost && close
                   && $realtime - raised <= 3.0 * REFERENCE_NS,
                   $sformatf("locked low and lost %.2f reference cycles after the flag, close %b",
                             ($realtime - raised) / REFERENCE_NS, close));
        end
        lock_rises = 0;
        repeat (2000) @(posedge ref_clk);
        report("rail holds locked low", lock_rises == 0 && !locked, $sformatf("locked %0d times", lock_rises));
        rail_forced = 1'b0;
        wait_for_lock(3000, cycles);
        report("relock after the rail", cycles >= 564 && cycles <= 568 && lost,
               $sformatf("locked %0d cycles after the flag fell, lost %b", cycles, lost));

        // power-down
        write_register(3'd0, 32'd0);
        repeat (2) @(posedge ref_clk);
        #0.5;
        report("power-down", !en && !close && !hold && !locked && !cal_done && !cal_fail,
               $sformatf("en %b close %b hold %b locked %b", en, close, hold, locked));

        // no band reaches 1976 MHz
        close_rises = 0;
        lock_rises = 0;
        program_channel(1976.0, 1'b0);
        start(1'b0);
        wait_for_calibration(6000, cycles);
        repeat (2080) @(posedge ref_clk);
        report("calibration fails", cal_fail && !cal_done && close_rises == 0 && lock_rises == 0
               && en && hold && !close, $sformatf("cal_fail %b, band %0d, loop closed %0d times",
                                                  cal_fail, band, close_rises));
        read_register(3'd4, value);
        report("STATUS cal_fail", value[3:0] == 4'b1000, $sformatf("%h", value));

        // a start after the failure is a cold start
        program_channel(1842.0, 1'b1);
        low_tap_cycles = 0;
        start(1'b1);
        wait_for_calibration(6000, cycles);
        report("restart after failure", cal_done && low_tap_cycles > 0, "");
        wait_for_lock(3000, cycles);

        // Band forced 25 MHz below the channel: the loop closes, keeps
        // slipping and must never report lock.
        write_register(3'd0, 32'd0);
        write_register(3'd5, 32'(16 + 6));
        program_channel(1845.0, 1'b1);
        close_rises = 0;
        lock_rises = 0;
        slips_before = slips;
        start(1'b1);
        wait_for_calibration(6000, cycles);
        repeat (6240) @(posedge ref_clk);
        report("forced band out of reach", cal_done && close_rises == 1 && lock_rises == 0
               && lost && slips - slips_before > 10,
               $sformatf("band %0d, %.1f MHz short, %0d slips in 60 us, locked %0d times",
                         band, channel_mhz() - vco_mhz(6, VINT_HIGH), slips - slips_before, lock_rises));
        write_register(3'd0, 32'd0);

        // Band 6 forced and the channel 1.5 MHz above its top: a slip only every
        // 1200 cycles or so, so the slip count alone would declare lock between them.
        program_channel(vco_mhz(6, VINT_HIGH) + 1.5, 1'b1);
        close_rises = 0;
        lock_rises = 0;
        slips_before = slips;
        start(1'b1);
        wait_for_calibration(6000, cycles);
        repeat (1150 + 6000) @(posedge ref_clk);
        report("1.5 MHz short at the rail", cal_done && close_rises == 1 && lock_rises == 0
               && lost && vint_rail && slips - slips_before >= 4,
               $sformatf("%.2f MHz short, %0d slip cycles in 69 us, locked %0d times, lost %b",
                         channel_mhz() - vco_mhz(6, VINT_HIGH), slips - slips_before, lock_rises, lost));
        write_register(3'd0, 32'd0);
        write_register(3'd5, 32'd0);

        // a start in mid-calibration begins again from cold
        program_channel(1842.0, 1'b1);
        start(1'b1);
        repeat (1000) @(posedge ref_clk);
        start_cycle = reference_cycle;
        start(1'b1);
        wait_for_calibration(6000, cycles);
        report("start during calibration", cal_done
               && real'(reference_cycle - start_cycle) * REFERENCE_NS / 1000.0 > 32.0,
               $sformatf("calibrated %.2f us after the second start",
                         real'(reference_cycle - start_cycle) * REFERENCE_NS / 1000.0));
        wait_for_lock(3000, cycles);
        read_register(3'd4, value);
        report("cfg_err clear in lock", locked && value[14] == 1'b0, $sformatf("%h", value));

        // Starts the divider cannot follow: INT 28 in fractional mode while
        // locked, INT 10 in fractional mode, INT 7 in integer mode and mode 3.
        // Each powers the loop down with cfg_err set and never runs a sequence.
        for (int k = 0; k < 4; k++) begin
            string  label;
            logic [31:0] ctrl_word;
            case (k)
                0: begin label = "INT 28, fractional, from lock"; ctrl_word = 32'd6; end
                1: begin label = "INT 10, fractional"; ctrl_word = 32'd6; end
                2: begin label = "INT 7, integer"; ctrl_word = 32'd5; end
                default: begin label = "mode 3"; ctrl_word = 32'd7; end
            endcase
            if (k != 0) begin
                write_register(3'd0, 32'd0);
                repeat (10) @(posedge ref_clk);
            end
            write_register(3'd1, (k == 0) ? 32'd28 : (k == 1) ? 32'd10 : (k == 2) ? 32'd7 : 32'd17);
            close_rises = 0;
            lock_rises = 0;
            en_rises = 0;
            write_register(3'd0, ctrl_word);
            repeat (4) @(posedge ref_clk);
            #0.5;
            read_register(3'd4, value);
            report({"refused: ", label}, value[14] && !en && !close && !locked && !cal_done,
                   $sformatf("STATUS %h, en %b close %b", value, en, close));
            repeat (3000) @(posedge ref_clk);
            read_register(3'd4, value);
            report({"stays open: ", label}, value[14] && en_rises == 0 && close_rises == 0 && lock_rises == 0
                   && !en && !cal_done && !cal_fail,
                   $sformatf("cfg_err %b, en rose %0d, close %0d, locked %0d times in 3000 cycles",
                             value[14], en_rises, close_rises, lock_rises));
        end
        report("p always within 8 to 31", p_out_of_range == 0 && ratio_out_of_range == 0,
               $sformatf("%0d divider cycles with p under 8, %0d ratios out of range sent to the divider",
                         p_out_of_range, ratio_out_of_range));

        // power-down clears cfg_err, and a good start after it locks
        write_register(3'd0, 32'd0);
        read_register(3'd4, value);
        report("power-down clears cfg_err", value[14] == 1'b0, $sformatf("%h", value));
        write_register(3'd0, 32'd3);
        program_channel(1842.0, 1'b1);
        start(1'b1);
        read_register(3'd4, value);
        report("start clears cfg_err", value[14] == 1'b0, $sformatf("%h", value));
        wait_for_calibration(6000, cycles);
        wait_for_lock(3000, cycles);
        report("good start after a refused one", cal_done && locked, "");

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
