// Control logic of the synthesizer: registers, start-up sequencer, band
// search, pump trim, lock detection and the modulator. The reference domain
// runs the sequence and measures the VCO by counting divider cycles through a
// Gray counter kept in the divider domain, which otherwise holds only the
// modulator and its ratio. A cold start brings up the analog blocks, searches
// the band, measures Kv at v_lo and v_hi, sets the trim and closes the loop.
// A hop searches the band again and rescales the trim from the last Kv.
// A start whose ratio the divider cannot take, or a mode that does not
// exist, powers the loop down and sets cfg_err instead.

`timescale 1ns / 1ps

module lifsynth_ctrl (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        div_clk,
    input  logic        vint_rail,
    input  logic [2:0]  addr,
    input  logic        write,
    // no register is wider than 24 bits
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [31:0] wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [31:0] rdata,
    output logic        en,
    output logic        close,
    output logic        hold,
    output logic [1:0]  vpre_sel,
    output logic [3:0]  band,
    output logic [5:0]  trimp,
    output logic [5:0]  trimi,
    output logic [4:0]  p,
    output logic        locked,
    output logic        lost,
    output logic        cal_done,
    output logic        cal_fail
);

    // timing in reference cycles of 9.615 ns
    localparam int unsigned START_CYCLES = 312;    // 3 us
    localparam int unsigned SETTLE_CYCLES = 52;    // 0.5 us
    localparam int unsigned BAND_WINDOW = 416;     // 4 us
    localparam int unsigned KV_WINDOW = 520;       // 5 us
    localparam int unsigned PRESET_CYCLES = 52;    // 0.5 us

    localparam logic [4:0] CAL_RATIO = 5'd8;
    localparam logic [4:0] RATIO_MIN = 5'd8;
    localparam logic [4:0] RATIO_MAX = 5'd31;
    // modulator output swing
    localparam logic [4:0] SWING_DOWN = 5'd3;
    localparam logic [4:0] SWING_UP = 5'd4;
    localparam int unsigned GRAY_BITS = 4;
    localparam int unsigned COUNT_BITS = 11;

    // register map
    localparam logic [2:0] ADDR_CTRL = 3'd0;
    localparam logic [2:0] ADDR_INT = 3'd1;
    localparam logic [2:0] ADDR_FRAC = 3'd2;
    localparam logic [2:0] ADDR_SETTLE = 3'd3;
    localparam logic [2:0] ADDR_STATUS = 3'd4;
    localparam logic [2:0] ADDR_FORCE = 3'd5;
    localparam logic [2:0] ADDR_KV = 3'd6;

    localparam logic [1:0] MODE_OFF = 2'd0;
    localparam logic [1:0] MODE_INTEGER = 2'd1;
    localparam logic [1:0] MODE_FRACTIONAL = 2'd2;

    localparam logic [1:0] TAP_MID = 2'd0;
    localparam logic [1:0] TAP_LOW = 2'd1;
    localparam logic [1:0] TAP_HIGH = 2'd2;

    typedef enum logic [3:0] {
        S_OFF, S_START, S_BAND_SETTLE, S_BAND_COUNT, S_KV_LOW_SETTLE,
        S_KV_LOW_COUNT, S_KV_HIGH_SETTLE, S_KV_HIGH_COUNT, S_TRIM, S_RUN, S_FAIL
    } state_t;

    logic ref_rst_n;

    lifsynth_sync #(.WIDTH(1), .STAGES(2)) reset_sync (
        .clk(ref_clk), .rst_n(rst_n), .d(1'b1), .q(ref_rst_n)
    );

    // registers
    logic [1:0]  mode_reg;
    logic [4:0]  int_reg;
    logic [23:0] frac_reg;
    logic [10:0] settle_reg;
    logic [17:0] force_reg;

    logic [3:0] force_band;
    logic       force_band_on;
    logic [5:0] force_trim;
    logic       force_trim_on;
    logic       force_en, force_close, force_hold;
    logic [1:0] force_vpre;
    logic       force_analog_on;

    assign force_band      = force_reg[3:0];
    assign force_band_on   = force_reg[4];
    assign force_trim      = force_reg[10:5];
    assign force_trim_on   = force_reg[11];
    assign force_en        = force_reg[12];
    assign force_close     = force_reg[13];
    assign force_hold      = force_reg[14];
    assign force_vpre      = force_reg[16:15];
    assign force_analog_on = force_reg[17];

    logic write_ctrl, start_request, stop_request, config_request, config_error;
    logic mode_known, int_low, int_high;
    logic [1:0] mode_written;

    // INT plus the modulator's swing must stay within the divider's ratios
    assign int_low  = (mode_written == MODE_FRACTIONAL) ? int_reg < RATIO_MIN + SWING_DOWN
                                                        : int_reg < RATIO_MIN;
    assign int_high = (mode_written == MODE_FRACTIONAL) && int_reg > RATIO_MAX - SWING_UP;

    assign write_ctrl     = write && (addr == ADDR_CTRL);
    assign mode_written   = wdata[1:0];
    assign mode_known     = (mode_written == MODE_INTEGER) || (mode_written == MODE_FRACTIONAL);
    assign config_request = write_ctrl && (mode_known ? wdata[2] && (int_low || int_high)
                                                      : mode_written != MODE_OFF);
    assign stop_request   = (write_ctrl && mode_written == MODE_OFF) || config_request;
    assign start_request  = write_ctrl && wdata[2] && !stop_request;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            mode_reg   <= MODE_OFF;
            int_reg    <= 5'd17;
            frac_reg   <= '0;
            settle_reg <= 11'd1150;
            force_reg  <= '0;
        end else if (write) begin
            case (addr)
                ADDR_CTRL:   mode_reg   <= wdata[1:0];
                ADDR_INT:    int_reg    <= wdata[4:0];
                ADDR_FRAC:   frac_reg   <= wdata[23:0];
                ADDR_SETTLE: settle_reg <= wdata[10:0];
                ADDR_FORCE:  force_reg  <= wdata[17:0];
                default: ;
            endcase
        end
    end

    // channel taken at start
    logic [4:0]  channel_int;
    logic [23:0] channel_frac;
    logic        channel_fractional;
    logic [28:0] channel_ratio;

    assign channel_ratio = {channel_int, channel_fractional ? channel_frac : 24'd0};

    // Target counts in Q.8: at ratio 8 a window of W reference cycles holds
    // N*W/8 divider cycles, so 52*N in the band window and 65*N in the Kv window.
    logic [COUNT_BITS+7:0] band_target;
    logic [COUNT_BITS+8:0] kv_target;

    assign band_target = (COUNT_BITS+8)'((36'(channel_ratio) * 36'd52) >> 16);
    assign kv_target   = (COUNT_BITS+9)'((36'(channel_ratio) * 36'd65) >> 16);

    // divider domain
    logic             ratio_toggle;
    logic [4:0]       ratio_int;
    logic [23:0]      ratio_frac;
    logic             ratio_fractional;
    logic [GRAY_BITS-1:0] div_gray, div_gray_sampled;

    lifsynth_div_domain #(.GRAY_BITS(GRAY_BITS), .RESET_RATIO(CAL_RATIO)) div_domain (
        .div_clk(div_clk),
        .rst_n(rst_n),
        .ratio_toggle(ratio_toggle),
        .ratio_int(ratio_int),
        .ratio_frac(ratio_frac),
        .ratio_fractional(ratio_fractional),
        .p(p),
        .gray(div_gray)
    );

    // Sampled on the falling edge, half a cycle from the edges that the loop
    // aligns, so modulator jitter on the divider edge never reaches the sample.
    lifsynth_sync #(.WIDTH(GRAY_BITS), .STAGES(2), .FALLING(1'b1)) gray_sync (
        .clk(ref_clk), .rst_n(ref_rst_n), .d(div_gray), .q(div_gray_sampled)
    );

    // lock detection
    logic [GRAY_BITS-1:0] delta;
    logic                 detector_locked, clear_status, rail_synced;

    lifsynth_sync #(.WIDTH(1), .STAGES(2)) rail_sync (
        .clk(ref_clk), .rst_n(ref_rst_n), .d(vint_rail), .q(rail_synced)
    );

    /* verilator lint_off PINCONNECTEMPTY */
    lifsynth_lock_detect #(.WIDTH(GRAY_BITS)) lock_detect (
        .clk(ref_clk),
        .rst_n(ref_rst_n),
        .div_gray(div_gray_sampled),
        .closed(close),
        .rail(rail_synced),
        .clear(clear_status),
        .settle(settle_reg),
        .delta(delta),
        .slip(),
        .locked(detector_locked),
        .lost(lost)
    );

    // sequencer state
    state_t state;
    logic [9:0] timer;
    logic       hopping;
    logic       timer_done;

    assign timer_done = (timer == '0);

    // frequency counter
    logic [COUNT_BITS-1:0] count, count_total;
    logic [COUNT_BITS-1:0] count_low, count_high;
    logic [GRAY_BITS-1:0]  delta_registered;
    logic                  counting;

    // The sampled count arrives on the falling edge. Its step is registered
    // before the adder, so only the slip check works in the half cycle; a
    // window then runs one cycle late, which leaves its length unchanged.
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) delta_registered <= '0;
        else delta_registered <= delta;
    end

    assign counting    = (state == S_BAND_COUNT) || (state == S_KV_LOW_COUNT)
                      || (state == S_KV_HIGH_COUNT);
    assign count_total = count + COUNT_BITS'(delta_registered);

    // band search
    logic       search_begin, search_last;
    logic [3:0] trial_band;
    logic [COUNT_BITS-1:0] chosen_count;

    lifsynth_band_search #(.COUNT_BITS(COUNT_BITS), .TARGET_FRACTION(8)) band_search (
        .clk(ref_clk),
        .rst_n(ref_rst_n),
        .begin_search(search_begin),
        .count_valid(state == S_BAND_COUNT && timer_done),
        .count(count_total),
        .target(band_target),
        .trial_band(trial_band),
        .last_trial(search_last),
        .done(),
        .chosen_band(),
        .chosen_count(chosen_count)
    );

    // pump trim
    logic       trim_prepare, trim_calibrate, trim_hop, trim_done, trim_fail, kv_valid, trim_ready;
    logic [5:0] trim_code;

    lifsynth_trim #(.COUNT_BITS(COUNT_BITS), .RATIO_BITS(29)) trim (
        .clk(ref_clk),
        .rst_n(ref_rst_n),
        .clear(state == S_OFF || state == S_START || state == S_FAIL),
        .prepare(trim_prepare),
        .calibrate(trim_calibrate),
        .hop(trim_hop),
        .count_low(count_low),
        .count_high(count_high),
        .ratio(channel_ratio),
        .done(trim_done),
        .fail(trim_fail),
        .valid(kv_valid),
        .code(trim_code),
        .level()
    );
    /* verilator lint_on PINCONNECTEMPTY */

    // Reach: the channel must lie between the counts at v_lo and v_hi. A hop
    // has no new Kv counts, so it places the stored span around the band's
    // own count, scaled from the 4 us window to the 5 us one.
    logic [COUNT_BITS-1:0]         count_span;
    logic signed [COUNT_BITS+11:0] hop_centre, hop_half_span, target_signed;
    logic                          cold_reach, hop_reach, reach;

    assign count_span    = count_high - count_low;
    assign cold_reach    = ({1'b0, count_low, 8'd0} <= kv_target)
                        && (kv_target <= {1'b0, count_high, 8'd0});
    assign hop_centre    = $signed((COUNT_BITS+12)'(chosen_count) * (COUNT_BITS+12)'(320));
    assign hop_half_span = $signed((COUNT_BITS+12)'(count_span) << 7);
    assign target_signed = $signed((COUNT_BITS+12)'(kv_target));
    assign hop_reach     = (hop_centre - hop_half_span <= target_signed)
                        && (target_signed <= hop_centre + hop_half_span);
    assign reach         = force_band_on || (hopping ? hop_reach : cold_reach);

    // ratio for the divider domain, moved only when it changes
    logic [4:0]  wanted_int;
    logic [23:0] wanted_frac;
    logic        wanted_fractional;

    always_comb begin
        wanted_int        = ratio_int;
        wanted_frac       = ratio_frac;
        wanted_fractional = ratio_fractional;
        case (state)
            S_START, S_BAND_SETTLE, S_BAND_COUNT, S_KV_LOW_SETTLE, S_KV_LOW_COUNT,
            S_KV_HIGH_SETTLE, S_KV_HIGH_COUNT: begin
                wanted_int        = CAL_RATIO;
                wanted_frac       = '0;
                wanted_fractional = 1'b0;
            end
            S_TRIM, S_RUN: begin
                wanted_int        = channel_int;
                wanted_frac       = channel_frac;
                wanted_fractional = channel_fractional;
            end
            default: ;
        endcase
    end

    // sequencer
    logic en_seq, close_seq, hold_seq;
    logic [1:0] vpre_seq;
    logic cal_done_flag, cal_fail_flag;

    // The loop stays closed for a cycle after a start, so lost is held clear
    // until the sequencer runs the loop again.
    assign clear_status = start_request || stop_request || (state != S_RUN);

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            state              <= S_OFF;
            timer              <= '0;
            hopping            <= 1'b0;
            count              <= '0;
            count_low          <= '0;
            count_high         <= '0;
            search_begin       <= 1'b0;
            trim_prepare       <= 1'b0;
            trim_calibrate     <= 1'b0;
            trim_hop           <= 1'b0;
            trim_ready         <= 1'b0;
            cal_done_flag      <= 1'b0;
            cal_fail_flag      <= 1'b0;
            config_error       <= 1'b0;
            channel_int        <= 5'd17;
            channel_frac       <= '0;
            channel_fractional <= 1'b0;
            ratio_toggle       <= 1'b0;
            ratio_int          <= CAL_RATIO;
            ratio_frac         <= '0;
            ratio_fractional   <= 1'b0;
        end else begin
            search_begin   <= 1'b0;
            trim_prepare   <= 1'b0;
            trim_calibrate <= 1'b0;
            trim_hop       <= 1'b0;

            if (timer != '0) timer <= timer - 1'b1;

            if (counting) count <= count_total;
            else count <= '0;

            if (wanted_int != ratio_int || wanted_frac != ratio_frac
                    || wanted_fractional != ratio_fractional) begin
                ratio_int        <= wanted_int;
                ratio_frac       <= wanted_frac;
                ratio_fractional <= wanted_fractional;
                ratio_toggle     <= !ratio_toggle;
            end

            if (trim_done) trim_ready <= 1'b1;

            if (stop_request) begin
                state         <= S_OFF;
                hopping       <= 1'b0;
                cal_done_flag <= 1'b0;
                cal_fail_flag <= 1'b0;
                config_error  <= config_request;
            end else if (start_request) begin
                channel_int        <= int_reg;
                channel_frac       <= frac_reg;
                channel_fractional <= (mode_written == MODE_FRACTIONAL);
                cal_done_flag      <= 1'b0;
                cal_fail_flag      <= 1'b0;
                config_error       <= 1'b0;
                search_begin       <= !force_band_on;

                // A hop needs the Kv of this run, which power-down, a cold
                // start and a failure all discard.
                if (kv_valid) begin
                    hopping <= 1'b1;
                    if (force_band_on) begin
                        state      <= S_TRIM;
                        timer      <= 10'(PRESET_CYCLES - 1);
                        trim_ready <= 1'b0;
                        trim_hop   <= 1'b1;
                    end else begin
                        state <= S_BAND_SETTLE;
                        timer <= 10'(SETTLE_CYCLES - 1);
                    end
                end else begin
                    hopping <= 1'b0;
                    state   <= S_START;
                    timer   <= 10'(START_CYCLES - 1);
                end
            end else begin
                case (state)
                    S_START: if (timer_done) begin
                        if (force_band_on) begin
                            state <= S_KV_LOW_SETTLE;
                        end else begin
                            state <= S_BAND_SETTLE;
                        end
                        timer <= 10'(SETTLE_CYCLES - 1);
                    end

                    S_BAND_SETTLE: if (timer_done) begin
                        state <= S_BAND_COUNT;
                        timer <= 10'(BAND_WINDOW - 1);
                    end

                    S_BAND_COUNT: if (timer_done) begin
                        if (search_last) begin
                            if (hopping) begin
                                state      <= S_TRIM;
                                timer      <= 10'(PRESET_CYCLES - 1);
                                trim_ready <= 1'b0;
                                trim_hop   <= 1'b1;
                            end else begin
                                state <= S_KV_LOW_SETTLE;
                                timer <= 10'(SETTLE_CYCLES - 1);
                            end
                        end else begin
                            state <= S_BAND_SETTLE;
                            timer <= 10'(SETTLE_CYCLES - 1);
                        end
                    end

                    S_KV_LOW_SETTLE: if (timer_done) begin
                        state        <= S_KV_LOW_COUNT;
                        timer        <= 10'(KV_WINDOW - 1);
                        trim_prepare <= 1'b1;
                    end

                    S_KV_LOW_COUNT: if (timer_done) begin
                        count_low <= count_total;
                        state     <= S_KV_HIGH_SETTLE;
                        timer     <= 10'(SETTLE_CYCLES - 1);
                    end

                    S_KV_HIGH_SETTLE: if (timer_done) begin
                        state <= S_KV_HIGH_COUNT;
                        timer <= 10'(KV_WINDOW - 1);
                    end

                    S_KV_HIGH_COUNT: if (timer_done) begin
                        count_high     <= count_total;
                        state          <= S_TRIM;
                        timer          <= 10'(PRESET_CYCLES - 1);
                        trim_ready     <= 1'b0;
                        trim_calibrate <= 1'b1;
                    end

                    S_TRIM: if (timer_done && trim_ready) begin
                        if (trim_fail || !reach) begin
                            state         <= S_FAIL;
                            cal_fail_flag <= 1'b1;
                        end else begin
                            state         <= S_RUN;
                            cal_done_flag <= 1'b1;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

    // analog controls, registered
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            en_seq    <= 1'b0;
            close_seq <= 1'b0;
            hold_seq  <= 1'b0;
            vpre_seq  <= TAP_MID;
        end else begin
            en_seq    <= (state != S_OFF);
            close_seq <= (state == S_RUN);
            hold_seq  <= (state != S_OFF) && (state != S_RUN);
            case (state)
                S_KV_LOW_SETTLE, S_KV_LOW_COUNT:   vpre_seq <= TAP_LOW;
                S_KV_HIGH_SETTLE, S_KV_HIGH_COUNT: vpre_seq <= TAP_HIGH;
                default:                           vpre_seq <= TAP_MID;
            endcase
        end
    end

    // outputs
    assign en       = force_analog_on ? force_en : en_seq;
    assign close    = force_analog_on ? force_close : close_seq;
    assign hold     = force_analog_on ? force_hold : hold_seq;
    assign vpre_sel = force_analog_on ? force_vpre : vpre_seq;
    assign band     = force_band_on ? force_band : trial_band;
    assign trimp    = force_trim_on ? force_trim : trim_code;
    assign trimi    = trimp;
    assign locked   = detector_locked && !cal_fail_flag;
    assign cal_done = cal_done_flag;
    assign cal_fail = cal_fail_flag;

    // register read
    always_comb begin
        case (addr)
            ADDR_CTRL:   rdata = {30'd0, mode_reg};
            ADDR_INT:    rdata = {27'd0, int_reg};
            ADDR_FRAC:   rdata = {8'd0, frac_reg};
            ADDR_SETTLE: rdata = {21'd0, settle_reg};
            ADDR_STATUS: rdata = {17'd0, config_error, trimp, band, cal_fail, cal_done, lost, locked};
            ADDR_FORCE:  rdata = {14'd0, force_reg};
            ADDR_KV:     rdata = {5'd0, count_high, 5'd0, count_low};
            default:     rdata = '0;
        endcase
    end

endmodule
