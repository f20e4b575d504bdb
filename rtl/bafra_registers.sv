// Register port: divide ratio, band and pump overrides, and calibration status.
module bafra_registers (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [2:0]  address,
    input  logic [15:0] write_data,
    input  logic        write_enable,
    output logic [15:0] read_data,

    input  logic [3:0]  state,
    input  logic        locked,
    input  logic        cal_fail,
    input  logic        recalibrated,
    input  logic        pump_clamped,
    input  logic [4:0]  band,
    input  logic [5:0]  icp,
    input  logic [11:0] count_high,
    input  logic [11:0] count_low,

    output logic [3:0]  n,
    output logic        restart,
    output logic        band_override_enable,
    output logic [4:0]  band_override,
    output logic        pump_override_enable,
    output logic [5:0]  pump_override
);

    localparam logic [2:0] DIVIDE = 3'd0, BAND = 3'd1, PUMP = 3'd2, STATUS = 3'd3,
                           RESULT = 3'd4, COUNT_HIGH = 3'd5, COUNT_LOW = 3'd6;

    // A ratio outside 6 to 10 is refused: N keeps its value and n_refused is set until the
    // next accepted write.
    logic n_refused;
    logic n_valid;

    assign n_valid = write_data >= 16'd6 && write_data <= 16'd10;

    // An accepted N or a band write restarts the calibration at the write's own edge, so the
    // lock detector and the sequencer let go in the same cycle.
    assign restart = write_enable && ((address == DIVIDE && n_valid) || address == BAND);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            n                    <= 4'd8;
            n_refused            <= 1'b0;
            band_override_enable <= 1'b0;
            band_override        <= '0;
            pump_override_enable <= 1'b0;
            pump_override        <= '0;
        end else begin
            if (write_enable) begin
                case (address)
                    DIVIDE:
                        if (n_valid) begin
                            n         <= write_data[3:0];
                            n_refused <= 1'b0;
                        end else begin
                            n_refused <= 1'b1;
                        end
                    BAND: begin
                        band_override        <= write_data[4:0];
                        band_override_enable <= write_data[7];
                    end
                    PUMP: begin
                        pump_override        <= write_data[5:0];
                        pump_override_enable <= write_data[7];
                    end
                    default: ;
                endcase
            end
        end
    end

    always_comb begin
        case (address)
            DIVIDE:     read_data = {12'd0, n};
            BAND:       read_data = {8'd0, band_override_enable, 2'd0, band_override};
            PUMP:       read_data = {8'd0, pump_override_enable, 1'd0, pump_override};
            STATUS:     read_data = {7'd0, pump_clamped, recalibrated, n_refused, cal_fail, locked, state};
            RESULT:     read_data = {2'd0, icp, 3'd0, band};
            COUNT_HIGH: read_data = {4'd0, count_high};
            COUNT_LOW:  read_data = {4'd0, count_low};
            default:    read_data = '0;
        endcase
    end

endmodule
