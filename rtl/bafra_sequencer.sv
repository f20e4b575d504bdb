// Start-up sequencer: bias wait, band search, gain measurement, pump trim and acquisition.
module bafra_sequencer #(
    parameter int BIAS_CYCLES   = 40,   // 0.1 us
    parameter int SEARCH_SETTLE = 8,
    parameter int COARSE_WINDOW = 16,
    parameter int FINE_WINDOW   = 32,
    parameter int FORCE_SETTLE  = 64,   // forced lines reach 2 mV in 194 ns at ss
    parameter int GAIN_WINDOW   = 256,
    parameter int RESERVE_UP    = 16,   // 1/1024: +1.2% hot drift and one count of the extrapolation
    parameter int RESERVE_DOWN  = 10    // 1/1024: -0.65% at low supply and one count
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

    output logic [3:0]  state,
    output logic [4:0]  band,
    output logic        pd,
    output logic        preset,
    output logic        forcep,
    output logic        forcen,
    output logic        hold,
    output logic        lock_enable,
    output logic        cal_fail,
    output logic [11:0] count_high,
    output logic [11:0] count_low
);

    localparam logic [3:0] BIAS = 4'd0, SEARCH = 4'd1, NEIGHBOUR = 4'd2, FORCE_HIGH = 4'd3,
                           FORCE_LOW = 4'd4, CHECK = 4'd5, TRIM = 4'd6, ACQUIRE = 4'd7,
                           LOCKED = 4'd8, FAIL = 4'd9;

    // DATAPATH REGISTERS
    logic [3:0]  state_next;
    logic [4:0]  band_next;
    logic [7:0]  timer, timer_next;
    logic [2:0]  search_bit, search_bit_next;
    logic [4:0]  search_code, search_code_next;
    logic        neighbour_above, neighbour_above_next;
    logic [11:0] count_below, count_below_next;
    logic [11:0] count_above, count_above_next;
    logic [11:0] count_high_next, count_low_next;
    logic        stepped, stepped_next;
    logic        busy, busy_next;

    // SEARCH ARITHMETIC
    logic        coarse;
    logic [11:0] search_target;
    logic [11:0] fine_target;
    logic        keep;
    logic [11:0] below_distance, above_distance, measured_distance;

    assign coarse        = search_bit >= 3'd2;
    assign search_target = coarse ? {6'd0, n, 2'd0} : {5'd0, n, 3'd0};
    assign fine_target   = {5'd0, n, 3'd0};
    assign keep          = count < search_target;
    assign below_distance    = count_below > fine_target ? count_below - fine_target : fine_target - count_below;
    assign above_distance    = count_above > fine_target ? count_above - fine_target : fine_target - count_above;
    assign measured_distance = count > fine_target ? count - fine_target : fine_target - count;

    // REACH
    // The forced counts at +-0.2 V are extrapolated to the usable +-0.25 V, an eighth of
    // their difference beyond each, and the drift reserve is taken off both ends.
    logic [8:0]  eighth;
    logic [12:0] reach_high;
    logic [12:0] reach_low;
    logic [23:0] target_scaled;
    logic [23:0] high_limit, low_limit;
    logic        rising, too_high, too_low;

    assign rising        = count_high > count_low;
    assign eighth        = 9'((count_high - count_low) >> 3);
    assign reach_high    = {1'b0, count_high} + {4'd0, eighth};
    assign reach_low     = count_low > {3'd0, eighth} ? {1'b0, count_low - {3'd0, eighth}} : 13'd0;
    assign target_scaled = {14'd0, n, 6'd0} * 24'd1024;
    assign high_limit    = {11'd0, reach_high} * 24'(1024 - RESERVE_DOWN);
    assign low_limit     = {11'd0, reach_low} * 24'(1024 + RESERVE_UP);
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
        stepped_next         = stepped;
        busy_next            = busy;

        if (count_start)
            busy_next = 1'b1;

        case (state)
            BIAS:
                if (timer == 8'(BIAS_CYCLES - 1)) begin
                    stepped_next = 1'b0;
                    if (band_override_enable) begin
                        band_next  = band_override;
                        state_next = FORCE_HIGH;
                    end else begin
                        search_bit_next  = 3'd4;
                        search_code_next = 5'd0;
                        band_next        = 5'd16;
                        state_next       = SEARCH;
                    end
                end else begin
                    timer_next = timer + 8'd1;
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
                                state_next = FORCE_HIGH;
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

            // The search ends up to a band step low, so the band above is counted and the nearer kept
            NEIGHBOUR:
                if (count_done) begin
                    busy_next  = 1'b0;
                    state_next = FORCE_HIGH;
                    if (neighbour_above) begin
                        count_above_next = count;
                        if (measured_distance >= below_distance)
                            band_next = band - 5'd1;
                    end else begin
                        count_below_next = count;
                        if (above_distance < measured_distance)
                            band_next = band + 5'd1;
                    end
                end

            FORCE_HIGH:
                if (count_done) begin
                    busy_next       = 1'b0;
                    count_high_next = count;
                    state_next      = FORCE_LOW;
                end

            FORCE_LOW:
                if (count_done) begin
                    busy_next      = 1'b0;
                    count_low_next = count;
                    state_next     = CHECK;
                end

            // One step toward the target where the band lacks the reserve, then give up. An
            // overridden band is never stepped.
            CHECK:
                if (!rising) begin
                    state_next = FAIL;
                end else if (too_high) begin
                    if (!stepped && !band_override_enable && band != 5'd31) begin
                        band_next    = band + 5'd1;
                        stepped_next = 1'b1;
                        state_next   = FORCE_HIGH;
                    end else begin
                        state_next = FAIL;
                    end
                end else if (too_low) begin
                    if (!stepped && !band_override_enable && band != 5'd0) begin
                        band_next    = band - 5'd1;
                        stepped_next = 1'b1;
                        state_next   = FORCE_HIGH;
                    end else begin
                        state_next = FAIL;
                    end
                end else begin
                    state_next = TRIM;
                end

            TRIM:
                if (trim_done)
                    state_next = ACQUIRE;

            ACQUIRE:
                if (locked)
                    state_next = LOCKED;

            LOCKED:
                if (!locked)
                    state_next = ACQUIRE;

            FAIL: ;

            default:
                state_next = BIAS;
        endcase

        if (restart) begin
            state_next = BIAS;
            timer_next = '0;
            busy_next  = 1'b0;
        end
    end

    logic forcing, running;

    assign forcing = state_next == FORCE_HIGH || state_next == FORCE_LOW;
    assign running = state_next == ACQUIRE || state_next == LOCKED;

    // REGISTERS AND CONTROLS
    // The analog controls are decoded from the next state and registered, so they never glitch.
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
            stepped         <= 1'b0;
            busy            <= 1'b0;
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
            stepped         <= stepped_next;
            busy            <= busy_next;
            pd              <= 1'b0;
            forcep          <= state_next == FORCE_HIGH;
            forcen          <= state_next == FORCE_LOW;
            preset          <= !(forcing || running);
            hold            <= !running;
            lock_enable     <= running;
            cal_fail        <= state_next == FAIL;
        end
    end

endmodule
