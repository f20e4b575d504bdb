// Start-up sequencer: bias wait, band search, gain measurement, pump trim and acquisition.
module bafra_sequencer #(
    parameter int BIAS_CYCLES   = 40,   // 0.1 us
    parameter int SEARCH_SETTLE = 8,
    parameter int COARSE_WINDOW = 16,
    parameter int FINE_WINDOW   = 32,
    parameter int FORCE_SETTLE  = 64,   // forced lines reach 2 mV in 194 ns at ss
    parameter int GAIN_WINDOW   = 256,
    parameter int SPAN_UP       = 93,   // 1/1024: rise from dV = 0 to +0.2 V, least at ff (band 0)
    parameter int SPAN_DOWN     = 50,   // 1/1024: fall from dV = 0 to -0.2 V, 4.0 to 7.2% measured
    parameter int RESERVE_UP    = 15,   // 1/1024: what ff bands 0 and 1 can spare at N = 6
    parameter int RESERVE_DOWN  = 15,   // 1/1024: the same at the top of the band
    parameter int ACQUIRE_LIMIT = 1024, // 2.56 us for the loop to lock after the trim or a loss
    parameter int RETRIES       = 3     // calibrations in a row without a lock before cal_fail
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic [3:0]  n,
    input  logic        band_override_enable,
    input  logic [4:0]  band_override,

    output logic        count_start,
    output logic [8:0]  settle_cycles,
    output logic [8:0]  window_cycles,
    input  logic        count_done,
    input  logic [11:0] count,

    output logic        trim_start,
    input  logic        trim_done,
    input  logic        locked,
    input  logic        slip,

    output logic [3:0]  state,
    output logic [4:0]  band,
    output logic        pd,
    output logic        preset,
    output logic        forcep,
    output logic        forcen,
    output logic        hold,
    output logic        lock_enable,
    output logic        cal_fail,
    output logic        recalibrated,
    output logic [3:0]  divide,
    output logic [11:0] count_high,
    output logic [11:0] count_low
);

    localparam logic [3:0] BIAS = 4'd0, SEARCH = 4'd1, NEIGHBOUR = 4'd2, FORCE_HIGH = 4'd3,
                           FORCE_LOW = 4'd4, CHECK = 4'd5, TRIM = 4'd6, ACQUIRE = 4'd7,
                           LOCKED = 4'd8, FAIL = 4'd9;

    // DATAPATH REGISTERS
    logic [3:0]  state_next;
    logic [4:0]  band_next;
    logic [9:0]  timer, timer_next;
    logic [2:0]  search_bit, search_bit_next;
    logic [4:0]  search_code, search_code_next;
    logic        neighbour_above, neighbour_above_next;
    logic [11:0] count_below, count_below_next;
    logic [11:0] count_above, count_above_next;
    logic [11:0] count_high_next, count_low_next;
    logic        busy, busy_next;
    logic        locked_once, locked_once_next;
    logic [1:0]  retries, retries_next;
    logic        recalibrated_next;
    logic        ends_high, ends_high_next;
    logic [9:0]  count_middle, count_middle_next;    // the forced band's count at dV = 0

    // SEARCH ARITHMETIC
    logic        coarse;
    logic [11:0] search_target;
    logic [11:0] fine_target;
    logic        keep;

    assign coarse        = search_bit >= 3'd2;
    assign search_target = coarse ? {6'd0, n, 2'd0} : {5'd0, n, 3'd0};
    assign fine_target   = {5'd0, n, 3'd0};
    assign keep          = count < search_target;

    // BAND ROOM
    // Of the two bands that bracket the target at dV = 0, the one that leaves the target more
    // room inside its reach, less the drift reserves, is forced. A band reaches much further up
    // than down from dV = 0, so the nearer count alone can pick a band that fails the reach check,
    // and a second pair of gain windows on the other band does not fit the lock time at ss.
    localparam int ROOM_UP   = (1024 + SPAN_UP) * (1024 - RESERVE_DOWN) / 1024;
    localparam int ROOM_DOWN = (1024 - SPAN_DOWN) * (1024 + RESERVE_UP) / 1024;

    logic [11:0]        lower_count, upper_count;
    logic signed [24:0] target_room;
    logic signed [24:0] lower_above, lower_below, upper_above, upper_below;
    logic signed [24:0] lower_room, upper_room;

    assign lower_count = neighbour_above ? count_below : count;
    assign upper_count = neighbour_above ? count : count_above;
    assign target_room = $signed({3'd0, fine_target, 10'd0});
    assign lower_above = $signed({13'd0, lower_count}) * 25'(ROOM_UP) - target_room;
    assign lower_below = target_room - $signed({13'd0, lower_count}) * 25'(ROOM_DOWN);
    assign upper_above = $signed({13'd0, upper_count}) * 25'(ROOM_UP) - target_room;
    assign upper_below = target_room - $signed({13'd0, upper_count}) * 25'(ROOM_DOWN);
    assign lower_room  = lower_above < lower_below ? lower_above : lower_below;
    assign upper_room  = upper_above < upper_below ? upper_above : upper_below;

    // FORCE ORDER
    // The gain windows end at the forced setting on the target's side of dV = 0, and the loop
    // starts from it where the target count lies nearer that setting's count than the count at
    // dV = 0. A loop released from the preset far from its lock point pulls in for too long with
    // the slowest pump. Counts, not volts, are compared, because the band's tuning is far from
    // straight.
    logic        keep_lower;
    logic [11:0] chosen_count;
    logic [13:0] target_twice, high_sum, low_sum;
    logic        from_force;

    assign keep_lower   = neighbour_above ? lower_room >= upper_room : !(upper_room > lower_room);
    assign chosen_count = keep_lower ? lower_count : upper_count;
    assign target_twice = {3'd0, n, 7'd0};
    assign high_sum     = {2'd0, count_high} + {1'b0, count_middle, 3'd0};
    assign low_sum      = {2'd0, count_low} + {1'b0, count_middle, 3'd0};
    assign from_force   = count_middle != '0
                          && (ends_high ? target_twice > high_sum : target_twice < low_sum);

    // REACH
    // The ring moves little beyond the forced +-0.2 V, so the forced counts bound the reach the
    // loop may use, and the drift reserves are taken off both. The lowest sixteenth of that span is
    // left out too, because there the ring's gain at ss falls below half its average and the loop
    // would settle too slowly to hold lock. Both sides are scaled, so the comparison carries no
    // rounding.
    logic [25:0] target_scaled;            // 16 x 1024 times the target count
    logic [25:0] high_limit, low_limit;
    logic [15:0] low_floor;                // 16 times the lowest count the loop may lock at
    logic        rising, too_high, too_low;

    assign rising        = count_high > count_low;
    assign target_scaled = {2'd0, n, 6'd0, 14'd0};
    assign low_floor     = 16'(15 * {4'd0, count_low}) + {4'd0, count_high};
    assign high_limit    = {10'd0, count_high, 4'd0} * 26'(1024 - RESERVE_DOWN);
    assign low_limit     = {10'd0, low_floor} * 26'(1024 + RESERVE_UP);
    assign too_high      = target_scaled > high_limit;
    assign too_low       = target_scaled < low_limit;

    // MEASUREMENT REQUESTS
    always_comb begin
        count_start   = 1'b0;
        settle_cycles = 9'(SEARCH_SETTLE);
        window_cycles = 9'(FINE_WINDOW);
        case (state)
            SEARCH: begin
                count_start   = !busy;
                window_cycles = coarse ? 9'(COARSE_WINDOW) : 9'(FINE_WINDOW);
            end
            NEIGHBOUR:
                count_start = !busy;
            FORCE_HIGH, FORCE_LOW: begin
                count_start   = !busy;
                settle_cycles = 9'(FORCE_SETTLE);
                window_cycles = 9'(GAIN_WINDOW);
            end
            default: ;
        endcase
    end

    assign trim_start = state == CHECK && rising && !too_high && !too_low;

    // RECALIBRATION
    // A slip after lock, or no lock within the acquisition limit, starts the calibration again.
    // Slips before the first lock are left out, because the sampled fb count also steps when
    // the free-running fb edge passes the falling reference edge in pull-in.
    logic running_state, lost;

    assign running_state = state == ACQUIRE || state == LOCKED;
    assign lost          = running_state && ((slip && locked_once)
                                             || (state == ACQUIRE && timer == 10'(ACQUIRE_LIMIT - 1)));

    // NEXT STATE
    always_comb begin
        state_next           = state;
        band_next            = band;
        timer_next           = timer;
        search_bit_next      = search_bit;
        search_code_next     = search_code;
        neighbour_above_next = neighbour_above;
        count_below_next     = count_below;
        count_above_next     = count_above;
        count_high_next      = count_high;
        count_low_next       = count_low;
        busy_next            = busy;
        locked_once_next     = locked_once;
        retries_next         = retries;
        recalibrated_next    = recalibrated;
        ends_high_next       = ends_high;
        count_middle_next    = count_middle;

        if (count_start)
            busy_next = 1'b1;

        case (state)
            // The ring starts the search, or takes an overridden band, while the bias settles
            BIAS: begin
                band_next = band_override_enable ? band_override : 5'd16;
                if (timer == 10'(BIAS_CYCLES - 1)) begin
                    timer_next        = '0;
                    locked_once_next  = 1'b0;
                    search_bit_next   = 3'd4;
                    search_code_next  = 5'd0;
                    ends_high_next    = 1'b0;
                    count_middle_next = '0;
                    state_next        = band_override_enable ? FORCE_HIGH : SEARCH;
                end else begin
                    timer_next = timer + 10'd1;
                end
            end

            // Binary search from the top bit, keeping a bit while its band counts below target
            SEARCH:
                if (count_done) begin
                    busy_next = 1'b0;
                    if (search_bit == 3'd0) begin
                        neighbour_above_next = keep;
                        if (keep) begin
                            count_below_next = count;
                            if (band == 5'd31) begin
                                ends_high_next    = 1'b1;
                                count_middle_next = 10'(count);
                                state_next        = FORCE_LOW;
                            end else begin
                                band_next  = band + 5'd1;
                                state_next = NEIGHBOUR;
                            end
                        end else begin
                            count_above_next = count;
                            band_next        = search_code;
                            state_next       = NEIGHBOUR;
                        end
                    end else begin
                        search_code_next = keep ? band : search_code;
                        search_bit_next  = search_bit - 3'd1;
                        band_next        = (keep ? band : search_code) | (5'd1 << (search_bit - 3'd1));
                    end
                end

            // The search ends a band step low or high, so the other band of the pair is counted
            NEIGHBOUR:
                if (count_done) begin
                    busy_next         = 1'b0;
                    ends_high_next    = fine_target > chosen_count;
                    count_middle_next = 10'(chosen_count);
                    state_next        = fine_target > chosen_count ? FORCE_LOW : FORCE_HIGH;
                    if (neighbour_above) begin
                        count_above_next = count;
                        if (lower_room >= upper_room)
                            band_next = band - 5'd1;
                    end else begin
                        count_below_next = count;
                        if (upper_room > lower_room)
                            band_next = band + 5'd1;
                    end
                end

            FORCE_HIGH:
                if (count_done) begin
                    busy_next       = 1'b0;
                    count_high_next = count;
                    state_next      = ends_high ? CHECK : FORCE_LOW;
                end

            FORCE_LOW:
                if (count_done) begin
                    busy_next      = 1'b0;
                    count_low_next = count;
                    state_next     = ends_high ? FORCE_HIGH : CHECK;
                end

            CHECK:
                state_next = trim_start ? TRIM : FAIL;

            TRIM:
                if (trim_done) begin
                    state_next = ACQUIRE;
                    timer_next = '0;
                end

            ACQUIRE:
                if (locked) begin
                    state_next = LOCKED;
                end else begin
                    timer_next = timer + 10'd1;
                end

            LOCKED:
                if (!locked) begin
                    state_next = ACQUIRE;
                    timer_next = '0;
                end else begin
                    locked_once_next = 1'b1;
                    retries_next     = '0;
                end

            FAIL: ;

            default:
                state_next = BIAS;
        endcase

        if (lost) begin
            recalibrated_next = 1'b1;
            timer_next        = '0;
            if (retries == 2'(RETRIES - 1)) begin
                state_next = FAIL;
            end else begin
                retries_next = retries + 2'd1;
                state_next   = BIAS;
            end
        end

        if (restart) begin
            state_next        = BIAS;
            timer_next        = '0;
            busy_next         = 1'b0;
            retries_next      = '0;
            recalibrated_next = 1'b0;
        end
    end

    logic keep_force, force_high, force_low, running;

    assign keep_force = state_next == CHECK || (state_next == TRIM && from_force);
    assign force_high = state_next == FORCE_HIGH || (ends_high && keep_force);
    assign force_low  = state_next == FORCE_LOW || (!ends_high && keep_force);
    assign running    = state_next == ACQUIRE || state_next == LOCKED;

    // REGISTERS AND CONTROLS
    // The analog controls are decoded from the next state and registered, so they never glitch.
    // The divider takes a new N only in the bias wait, a cycle after hold has risen.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= BIAS;
            band            <= 5'd16;
            timer           <= '0;
            search_bit      <= 3'd4;
            search_code     <= '0;
            neighbour_above <= 1'b0;
            count_below     <= '0;
            count_above     <= '0;
            count_high      <= '0;
            count_low       <= '0;
            busy            <= 1'b0;
            locked_once     <= 1'b0;
            retries         <= '0;
            recalibrated    <= 1'b0;
            ends_high       <= 1'b0;
            count_middle    <= '0;
            divide          <= 4'd8;
            pd              <= 1'b1;
            preset          <= 1'b1;
            forcep          <= 1'b0;
            forcen          <= 1'b0;
            hold            <= 1'b1;
            lock_enable     <= 1'b0;
            cal_fail        <= 1'b0;
        end else begin
            state           <= state_next;
            band            <= band_next;
            timer           <= timer_next;
            search_bit      <= search_bit_next;
            search_code     <= search_code_next;
            neighbour_above <= neighbour_above_next;
            count_below     <= count_below_next;
            count_above     <= count_above_next;
            count_high      <= count_high_next;
            count_low       <= count_low_next;
            busy            <= busy_next;
            locked_once     <= locked_once_next;
            retries         <= retries_next;
            recalibrated    <= recalibrated_next;
            ends_high       <= ends_high_next;
            count_middle    <= count_middle_next;
            if (state == BIAS)
                divide <= n;
            pd              <= 1'b0;
            forcep          <= force_high;
            forcen          <= force_low;
            preset          <= !(force_high || force_low || running);
            hold            <= !running;
            lock_enable     <= running;
            cal_fail        <= state_next == FAIL;
        end
    end

endmodule
