// Band search

`timescale 1ns / 1ps

module cindel_band_search (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        start,
    input  logic [4:0]  ratio,
    input  logic        band_override,
    input  logic [3:0]  override_band,
    input  logic        count_done,
    input  logic [12:0] count_centre,
    output logic        count_start,
    output logic [3:0]  band,
    output logic        done,
    output logic        found,
    output logic [12:0] chosen_centre
);

    localparam logic [3:0] BAND_START     = 4'd8;
    localparam logic [3:0] BAND_LAST      = 4'd15;
    localparam logic [2:0] STEP_CHOSEN    = 3'd4;
    localparam logic [2:0] STEP_NEIGHBOUR = 3'd5;

    logic [2:0]  step;
    logic [3:0]  result;
    logic [3:0]  step_bit;
    logic [3:0]  kept;
    logic        searching;
    logic        best_valid;
    logic [3:0]  best_band;
    logic [12:0] best_centre;
    logic [12:0] best_distance;
    logic        in_window;
    logic        too_fast;
    logic [12:0] distance;
    logic        better;
    logic        found_next;
    logic [3:0]  band_next;
    logic [12:0] centre_next;

    // Judge the count just made
    cindel_window count_window (
        .centre    (count_centre),
        .ratio     (ratio),
        .in_window (in_window),
        .too_fast  (too_fast),
        .distance  (distance)
    );

    // Keep the nearest centre whose window holds the target
    assign better      = in_window && (!best_valid || distance < best_distance);
    assign found_next  = best_valid || better;
    assign band_next   = (better || !best_valid) ? band : best_band;
    assign centre_next = better ? count_centre : best_centre;

    // Decide one binary step. A higher code is slower, so a fast band keeps its bit.
    assign step_bit = BAND_START >> step;
    assign kept     = too_fast ? band : result;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            step          <= '0;
            result        <= '0;
            searching     <= 1'b0;
            best_valid    <= 1'b0;
            best_band     <= BAND_START;
            best_centre   <= '0;
            best_distance <= '0;
            count_start   <= 1'b0;
            band          <= BAND_START;
            done          <= 1'b0;
            found         <= 1'b0;
            chosen_centre <= '0;
        end else begin
            count_start <= 1'b0;
            done        <= 1'b0;

            if (clear) begin
                searching <= 1'b0;
                band      <= BAND_START;
            end else if (start) begin

                // Count the first band
                step        <= '0;
                result      <= '0;
                searching   <= 1'b1;
                best_valid  <= 1'b0;
                found       <= 1'b0;
                band        <= band_override ? override_band : BAND_START;
                count_start <= 1'b1;
            // Take a count only where none was asked for on the same edge. A
            // restart asks for a new count while the count in flight may still
            // end, one cycle later, at the old ratio.
            end else if (searching && count_done && !count_start) begin
                if (better) begin
                    best_valid    <= 1'b1;
                    best_band     <= band;
                    best_centre   <= count_centre;
                    best_distance <= distance;
                end

                // Step through the binary search
                if (!band_override && step < STEP_CHOSEN) begin
                    result <= kept;
                    step   <= step + 3'd1;
                    if (step == STEP_CHOSEN - 3'd1) begin
                        band <= kept;
                    end else begin
                        band <= kept | (step_bit >> 1);
                    end
                    count_start <= 1'b1;

                // Count the nearer neighbour of the chosen band
                end else if (!band_override && step == STEP_CHOSEN
                             && !(too_fast && band == BAND_LAST)
                             && !(!too_fast && band == 4'd0)) begin
                    step        <= STEP_NEIGHBOUR;
                    band        <= too_fast ? band + 4'd1 : band - 4'd1;
                    count_start <= 1'b1;

                // Settle on the best band
                end else begin
                    searching     <= 1'b0;
                    done          <= 1'b1;
                    found         <= found_next;
                    band          <= band_next;
                    chosen_centre <= centre_next;
                end
            end
        end
    end

endmodule
