// Feedback frequency counter

`timescale 1ns / 1ps

module cindel_frequency_counter (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        fb,
    input  logic        start,
    input  logic [4:0]  ratio,
    output logic        done,
    output logic [12:0] centre
);

    // Settle for 4 cycles, 100 ns, which covers one whole fb period of the
    // slowest band the search can meet (band 15 at ss with N = 28, 83 ns).
    localparam logic [4:0] SETTLE_CYCLES = 5'd4;
    localparam logic [4:0] SYNC_CYCLES   = 5'd2;
    localparam logic [4:0] COUNT_CYCLES  = 5'd31;

    logic [7:0] fb_binary;
    logic [7:0] fb_next;
    logic [7:0] fb_gray;
    logic [7:0] gray_sampled;
    logic [7:0] binary_sampled;
    logic [7:0] first_count;
    logic [4:0] timer;
    logic       settling;
    logic       counting;

    // Count fb edges in Gray code. The reset is released on the reference,
    // not on fb, and fb may run then. A count is the difference of two samples
    // taken long after the release, so a bit released one fb edge late only
    // moves the start value, which cancels.
    assign fb_next = fb_binary + 8'd1;

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            fb_binary <= '0;
            fb_gray   <= '0;
        end else begin
            fb_binary <= fb_next;
            fb_gray   <= fb_next ^ (fb_next >> 1);
        end
    end

    // Cross into the reference domain
    cindel_synchronizer #(.WIDTH(8)) gray_crossing (
        .clk      (clk_ref),
        .rst_n    (rst_n),
        .data_in  (fb_gray),
        .data_out (gray_sampled)
    );

    // Convert Gray to binary
    always_comb begin
        for (int i = 0; i < 8; i++) begin
            binary_sampled[i] = ^(gray_sampled >> i);
        end
    end

    // Settle, then count for 32 cycles. A sample shows the fb count of two
    // edges before, so the first sample waits out the synchroniser too, or it
    // would show the count at the band change itself.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            timer       <= '0;
            settling    <= 1'b0;
            counting    <= 1'b0;
            first_count <= '0;
            done        <= 1'b0;
            centre      <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                timer    <= 5'd1;
                settling <= 1'b1;
                counting <= 1'b0;
            end else if (settling) begin
                timer <= timer + 5'd1;
                if (timer == SETTLE_CYCLES + SYNC_CYCLES - 5'd1) begin
                    first_count <= binary_sampled;
                    settling    <= 1'b0;
                    counting    <= 1'b1;
                    timer       <= '0;
                end
            end else if (counting) begin
                timer <= timer + 5'd1;
                if (timer == COUNT_CYCLES) begin
                    centre   <= {5'd0, binary_sampled - first_count} * {8'd0, ratio};
                    done     <= 1'b1;
                    counting <= 1'b0;
                end
            end
        end
    end

endmodule
