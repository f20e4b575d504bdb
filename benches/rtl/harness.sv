// Test harness: the logic with its clock, and the analog model's edges scheduled from cocotb.
module harness;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        ckcnt = 1'b0;
    logic        fb = 1'b0;
    logic        window = 1'b0;
    logic [2:0]  address = '0;
    logic [15:0] write_data = '0;
    logic        write_enable = 1'b0;
    logic [15:0] read_data;
    logic [4:0]  band;
    logic [5:0]  icp;
    logic [3:0]  nd;
    logic        preset, forcep, forcen, hold, pd, locked, cal_fail;

    bafra_logic dut (.*);

    // REFERENCE, 400 MHz
    always #1250000 clk = ~clk;

    // MODEL EDGES
    // cocotb writes these on each falling reference edge. fb rises are delays from that edge,
    // and window takes its next level a set delay after the following rising edge.
    logic [63:0] ckcnt_half = '0;
    logic [63:0] fb_rise0 = '0;
    logic [63:0] fb_rise1 = '0;
    logic [63:0] fb_width = 64'd1250000;
    logic [1:0]  fb_rises = '0;
    logic        fb_go = 1'b0;
    logic        window_next = 1'b0;
    logic [63:0] window_delay = 64'd40000;

    always begin
        if (ckcnt_half == 0) @(ckcnt_half);
        else #(ckcnt_half) ckcnt = ~ckcnt;
    end

    always @(fb_go) begin
        if (fb_rises > 0) begin
            fb <= #(fb_rise0) 1'b1;
            fb <= #(fb_rise0 + fb_width) 1'b0;
        end
        if (fb_rises > 1) begin
            fb <= #(fb_rise1) 1'b1;
            fb <= #(fb_rise1 + fb_width) 1'b0;
        end
    end

    always @(posedge clk) window <= #(window_delay) window_next;

endmodule
