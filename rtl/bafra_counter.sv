// Frequency counter: ckcnt edges over a window of reference cycles.
module bafra_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ckcnt,
    input  logic        start,
    input  logic        abort,
    input  logic [8:0]  settle_cycles,
    input  logic [8:0]  window_cycles,
    output logic        done,
    output logic [11:0] count
);

    // FAST DOMAIN
    // ckcnt reaches 2.4 GHz on the top band at ff, too fast for a 12-bit carry in one period.
    // The count is three 4-bit stages, each stepping on a carry registered one edge ahead, so
    // no path crosses more than one stage and every edge is still counted.
    logic [3:0]  stage_low, stage_middle, stage_high;
    logic        carry_low, carry_middle;    // the stage below wraps at the next edge
    logic [11:0] fast_binary;
    logic [11:0] fast_gray;

    always_ff @(posedge ckcnt or negedge rst_n) begin
        if (!rst_n) begin
            stage_low    <= '0;
            stage_middle <= '0;
            stage_high   <= '0;
            carry_low    <= 1'b0;
            carry_middle <= 1'b0;
        end else begin
            stage_low    <= stage_low + 4'd1;
            stage_middle <= stage_middle + {3'd0, carry_low};
            stage_high   <= stage_high + {3'd0, carry_middle};
            carry_low    <= stage_low == 4'hE;
            carry_middle <= stage_low == 4'hE && stage_middle == 4'hF;
        end
    end

    assign fast_binary = {stage_high, stage_middle, stage_low};

    // The gray code follows the count one edge late, which every difference cancels.
    always_ff @(posedge ckcnt or negedge rst_n) begin
        if (!rst_n) fast_gray <= '0;
        else        fast_gray <= fast_binary ^ (fast_binary >> 1);
    end

    // REFERENCE DOMAIN
    // The gray code changes one bit per ckcnt edge, so a sample taken mid-change reads
    // either neighbour and the count is good to one.
    logic [11:0] synced_gray;
    logic [11:0] sampled;

    bafra_sync #(.WIDTH(12)) gray_sync (
        .clk(clk), .rst_n(rst_n), .d(fast_gray), .q(synced_gray)
    );

    for (genvar bit_index = 0; bit_index < 12; bit_index++) begin : decode
        assign sampled[bit_index] = ^synced_gray[11:bit_index];
    end

    // WINDOW
    localparam logic [1:0] IDLE = 2'd0, SETTLE = 2'd1, COUNT = 2'd2;

    logic [1:0]  phase;
    logic [8:0]  cycles;
    logic [11:0] first;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase  <= IDLE;
            cycles <= '0;
            first  <= '0;
            count  <= '0;
            done   <= 1'b0;
        end else begin
            done <= 1'b0;
            if (abort) phase <= IDLE;
            else case (phase)
                IDLE:
                    if (start) begin
                        phase  <= SETTLE;
                        cycles <= settle_cycles;
                    end
                SETTLE:
                    if (cycles <= 9'd1) begin
                        phase  <= COUNT;
                        cycles <= window_cycles;
                        first  <= sampled;
                    end else begin
                        cycles <= cycles - 9'd1;
                    end
                COUNT:
                    if (cycles <= 9'd1) begin
                        phase <= IDLE;
                        count <= sampled - first;
                        done  <= 1'b1;
                    end else begin
                        cycles <= cycles - 9'd1;
                    end
                default:
                    phase <= IDLE;
            endcase
        end
    end

endmodule
