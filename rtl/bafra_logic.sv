// Calibration and lock logic of the BAFRA clock synthesizer, clocked by the 400 MHz reference.
module bafra_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ckcnt,
    input  logic        fb,
    input  logic        window,

    input  logic [2:0]  address,
    input  logic [15:0] write_data,
    input  logic        write_enable,
    output logic [15:0] read_data,

    output logic [4:0]  band,
    output logic [5:0]  icp,
    output logic [3:0]  nd,
    output logic        preset,
    output logic        forcep,
    output logic        forcen,
    output logic        hold,
    output logic        pd,
    output logic        locked,
    output logic        cal_fail
);

    // RESET
    // Asserted at once, released on the reference clock.
    logic reset_meta, reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n    <= reset_meta;
        end
    end

    // BLOCKS
    logic [3:0]  n;
    logic        restart;
    logic        band_override_enable, pump_override_enable;
    logic [4:0]  band_override;
    logic [5:0]  pump_override, pump_trimmed;
    logic [3:0]  state;
    logic        slip, recalibrated, pump_clamped;
    logic [11:0] count_high, count_low, count;
    logic        count_start, count_done, trim_start, trim_done, lock_enable;
    logic [8:0]  settle_cycles, window_cycles;

    bafra_registers registers (
        .clk(clk), .rst_n(reset_n),
        .address(address), .write_data(write_data), .write_enable(write_enable), .read_data(read_data),
        .state(state), .locked(locked), .cal_fail(cal_fail), .recalibrated(recalibrated),
        .pump_clamped(pump_clamped), .band(band), .icp(icp),
        .count_high(count_high), .count_low(count_low),
        .n(n), .restart(restart),
        .band_override_enable(band_override_enable), .band_override(band_override),
        .pump_override_enable(pump_override_enable), .pump_override(pump_override)
    );

    bafra_sequencer sequencer (
        .clk(clk), .rst_n(reset_n), .restart(restart), .n(n),
        .band_override_enable(band_override_enable), .band_override(band_override),
        .count_start(count_start), .settle_cycles(settle_cycles), .window_cycles(window_cycles),
        .count_done(count_done), .count(count),
        .trim_start(trim_start), .trim_done(trim_done), .locked(locked), .slip(slip),
        .state(state), .band(band),
        .pd(pd), .preset(preset), .forcep(forcep), .forcen(forcen), .hold(hold),
        .lock_enable(lock_enable), .cal_fail(cal_fail), .recalibrated(recalibrated), .divide(nd),
        .count_high(count_high), .count_low(count_low)
    );

    bafra_counter counter (
        .clk(clk), .rst_n(reset_n), .ckcnt(ckcnt),
        .start(count_start), .abort(restart),
        .settle_cycles(settle_cycles), .window_cycles(window_cycles),
        .done(count_done), .count(count)
    );

    bafra_trim trim (
        .clk(clk), .rst_n(reset_n), .start(trim_start), .n(n), .difference(count_high - count_low),
        .done(trim_done), .code(pump_trimmed), .clamped(pump_clamped)
    );

    bafra_lock lock (
        .clk(clk), .rst_n(reset_n), .enable(lock_enable), .clear(restart), .window(window), .fb(fb),
        .locked(locked), .slip(slip)
    );

    // OUTPUTS
    // The divider takes N itself as its code, from the sequencer. A band override reaches the
    // ring through the sequencer too, and a pump override acts at once.
    assign icp = pump_override_enable ? pump_override : pump_trimmed;

endmodule
