// Pump code from N and the counted oscillator gain, by restoring division.
module bafra_trim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [3:0]  n,
    input  logic [11:0] difference,
    output logic        done,
    output logic [5:0]  code,
    output logic        clamped
);

    // code = round(30 * (N / 8) * 184.32 / (difference / 0.4)), where 184.32 counts a volt over
    // 256 cycles is the nominal gain of 0.36 * 8 * 400 MHz a volt, and difference is the count
    // at +0.2 V less the count at -0.2 V. That is round(6912 N / (25 difference)), rounded half
    // up as floor((13824 N + 25 difference) / (50 difference)).
    localparam int WIDTH = 18;
    localparam logic [5:0] NOMINAL_CODE = 6'd30;

    logic [WIDTH-1:0] numerator;
    logic [WIDTH-1:0] divisor;
    logic [WIDTH-1:0] quotient;
    logic [WIDTH-1:0] remainder;
    logic [WIDTH:0]   shifted;
    logic [4:0]       step;
    logic             busy;

    logic             fits;
    logic [WIDTH-1:0] quotient_next;

    assign shifted       = {remainder, numerator[step]};
    assign fits          = shifted >= {1'b0, divisor};
    assign quotient_next = quotient | (WIDTH'(fits) << step);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            numerator <= '0;
            divisor   <= '0;
            quotient  <= '0;
            remainder <= '0;
            step      <= '0;
            busy      <= 1'b0;
            done      <= 1'b0;
            code      <= NOMINAL_CODE;
            clamped   <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                numerator <= WIDTH'(n) * WIDTH'(13824) + WIDTH'(difference) * WIDTH'(25);
                divisor   <= WIDTH'(difference) * WIDTH'(50);
                quotient  <= '0;
                remainder <= '0;
                step      <= 5'(WIDTH - 1);
                busy      <= 1'b1;
            end else if (busy) begin
                quotient  <= quotient_next;
                remainder <= fits ? WIDTH'(shifted - {1'b0, divisor}) : WIDTH'(shifted);
                if (step == 5'd0) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                    clamped <= quotient_next == '0 || quotient_next > WIDTH'(63);
                    if (quotient_next == '0)
                        code <= 6'd1;
                    else if (quotient_next > WIDTH'(63))
                        code <= 6'd63;
                    else
                        code <= quotient_next[5:0];
                end else begin
                    step <= step - 5'd1;
                end
            end
        end
    end

endmodule
