// Lock and loss-of-lock detection from the detector's window flag and a cycle-slip check.
module bafra_lock #(
    parameter int LOCK_CYCLES = 32,    // consecutive clear cycles to declare lock
    parameter int LOSS_COUNT  = 4      // flagged cycles in the last 8 that lose it
) (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic clear,
    input  logic window,
    input  logic fb,
    output logic locked,
    output logic slip
);

    // WINDOW SAMPLE
    // window changes 80 to 170 ps after a reference rising edge and then holds until the same
    // time after the next one. A rising-edge flop would have less than 0.1 ns of hold margin, so
    // the flag is taken on the falling edge, more than 1 ns away from both changes, and moved to
    // the rising edge over a half-cycle path.
    logic window_falling;
    logic window_flag;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) window_falling <= 1'b0;
        else        window_falling <= window;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) window_flag <= 1'b0;
        else        window_flag <= window_falling;
    end

    // FEEDBACK COUNTER
    logic [2:0] fb_binary;
    logic [2:0] fb_gray;
    logic [2:0] fb_next;

    assign fb_next = fb_binary + 3'd1;

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            fb_binary <= '0;
            fb_gray   <= '0;
        end else begin
            fb_binary <= fb_next;
            fb_gray   <= fb_next ^ (fb_next >> 1);
        end
    end

    // SLIP CHECK
    // In lock fb rises within 25 ps of the reference rising edge, so its count is sampled on
    // the falling edge, where it is still. A slip moves the difference of the two counts by one.
    logic [2:0] fb_meta;
    logic [2:0] fb_synced;
    logic [2:0] fb_count;
    logic [2:0] reference_count;
    logic [2:0] difference;
    logic [2:0] difference_last;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fb_meta   <= '0;
            fb_synced <= '0;
        end else begin
            fb_meta   <= fb_gray;
            fb_synced <= fb_meta;
        end
    end

    assign fb_count = {fb_synced[2], fb_synced[2] ^ fb_synced[1], fb_synced[2] ^ fb_synced[1] ^ fb_synced[0]};
    assign difference = reference_count - fb_count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reference_count <= '0;
            difference_last <= '0;
        end else begin
            reference_count <= reference_count + 3'd1;
            difference_last <= difference;
        end
    end

    assign slip = enable && (difference != difference_last);

    // LOCK RULE
    logic [5:0] clear_run;
    logic [6:0] history;
    logic [7:0] recent;
    logic [3:0] flagged;

    assign recent = {history, window_flag};

    always_comb begin
        flagged = '0;
        for (int index = 0; index < 8; index++)
            flagged = flagged + {3'd0, recent[index]};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            locked    <= 1'b0;
            clear_run <= '0;
            history   <= '0;
        end else if (!enable || clear) begin
            locked    <= 1'b0;
            clear_run <= '0;
            history   <= '0;
        end else if (!locked) begin
            history <= '0;
            if (window_flag || slip) begin
                clear_run <= '0;
            end else if (clear_run == 6'(LOCK_CYCLES - 1)) begin
                locked    <= 1'b1;
                clear_run <= '0;
            end else begin
                clear_run <= clear_run + 6'd1;
            end
        end else if (slip || flagged >= 4'(LOSS_COUNT)) begin
            locked  <= 1'b0;
            history <= '0;
        end else begin
            history <= recent[6:0];
        end
    end

endmodule
