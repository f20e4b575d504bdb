// Reset test: every output of the logic must be known in reset and after its release.
`timescale 1ps / 1ps
module reset_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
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

    always #1250 clk = ~clk;

    // The ring and divider run once the reset is released
    logic running = 1'b0;
    always #500 if (running) ckcnt = ~ckcnt;
    always #1250 if (running) fb = ~fb;

    // OUTPUT CHECK
    // A bit is counted once however many checks find it unknown.
    logic [15:0] unknown_read [0:7];
    logic [4:0]  unknown_band = '0;
    logic [5:0]  unknown_icp = '0;
    logic [3:0]  unknown_nd = '0;
    logic [6:0]  unknown_flags = '0;

    task automatic check();
        logic [6:0] flags;
        flags = {preset, forcep, forcen, hold, pd, locked, cal_fail};
        for (int index = 0; index < 7; index++)
            if (flags[index] !== 1'b0 && flags[index] !== 1'b1) unknown_flags[index] = 1'b1;
        for (int bit_index = 0; bit_index < 5; bit_index++)
            if (band[bit_index] !== 1'b0 && band[bit_index] !== 1'b1) unknown_band[bit_index] = 1'b1;
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if (icp[bit_index] !== 1'b0 && icp[bit_index] !== 1'b1) unknown_icp[bit_index] = 1'b1;
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if (nd[bit_index] !== 1'b0 && nd[bit_index] !== 1'b1) unknown_nd[bit_index] = 1'b1;
    endtask

    task automatic check_reads();
        for (int register_index = 0; register_index < 8; register_index++) begin
            address = 3'(register_index);
            #1;
            for (int bit_index = 0; bit_index < 16; bit_index++)
                if (read_data[bit_index] !== 1'b0 && read_data[bit_index] !== 1'b1)
                    unknown_read[register_index][bit_index] = 1'b1;
        end
        address = '0;
    endtask

    int total;

    initial begin
        for (int index = 0; index < 8; index++) unknown_read[index] = '0;
        unknown_band = '0;
        unknown_icp = '0;
        unknown_nd = '0;
        unknown_flags = '0;

        // Reset asserted before the first clock edge and held for four cycles
        #100 rst_n = 1'b0;
        #200 check();
        check_reads();
        repeat (4) @(negedge clk);
        check();
        check_reads();

        rst_n = 1'b1;
        running = 1'b1;
        repeat (3) begin
            @(negedge clk);
            check();
            check_reads();
        end
        repeat (200) begin
            @(negedge clk);
            check();
        end
        check_reads();

        total = $countones(unknown_band) + $countones(unknown_icp) + $countones(unknown_nd)
              + $countones(unknown_flags);
        for (int index = 0; index < 8; index++) total += $countones(unknown_read[index]);
        $display("unknown_band = %b, unknown_icp = %b, unknown_nd = %b, unknown_flags = %b",
                 unknown_band, unknown_icp, unknown_nd, unknown_flags);
        for (int index = 0; index < 8; index++)
            $display("unknown_read%0d = %b", index, unknown_read[index]);
        $display("unknown_outputs = %0d", total);
        $finish;
    end

endmodule
