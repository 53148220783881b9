// Ratio walker

`timescale 1ns / 1ps

module cindel_ratio_walker (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        follow,
    input  logic        request_code,
    input  logic        walk,
    input  logic [4:0]  target_ratio,
    input  logic [12:0] centre,
    input  logic        near_flag,
    output logic [4:0]  running_ratio,
    output logic [4:0]  ratio,
    output logic [4:0]  code,
    output logic        code_ready,
    output logic        holdoff,
    output logic        out_of_band
);

    localparam logic [4:0] RATIO_RESET  = 5'd21;
    localparam logic [4:0] CODE_RESET   = 5'd22;
    localparam logic [7:0] BLANK_CYCLES = 8'd8;
    localparam logic [7:0] GIVE_UP      = 8'd160;
    localparam logic [3:0] HELD_CYCLES  = 4'd8;

    typedef enum logic [1:0] {
        IDLE,
        CODE,
        STEP,
        SETTLE
    } walker_state_t;

    walker_state_t state;
    logic [4:0]    running_code;
    logic [4:0]    step_ratio;
    logic [4:0]    divide_ratio;
    logic          divide_start;
    logic          divide_done;
    logic [4:0]    divide_code;
    logic [7:0]    timer;
    logic [3:0]    held;
    logic          seen_low;
    logic          window_back;
    logic          target_inside;

    // Test the target against the band in use. Only the window flag is
    // needed here, so the comparison outputs stay open.
    /* verilator lint_off PINCONNECTEMPTY */
    cindel_window target_window (
        .centre    (centre),
        .ratio     (target_ratio),
        .in_window (target_inside),
        .too_fast  (),
        .distance  ()
    );
    /* verilator lint_on PINCONNECTEMPTY */

    // Flag a target outside the band in use
    assign out_of_band = walk && target_ratio != running_ratio && !target_inside;

    // Share one divider between the acquire code and the steps
    assign divide_ratio = (state == STEP) ? step_ratio : running_ratio;

    cindel_pump_divider divider (
        .clk_ref (clk_ref),
        .rst_n   (rst_n),
        .start   (divide_start),
        .ratio   (divide_ratio),
        .centre  (centre),
        .done    (divide_done),
        .code    (divide_code)
    );

    // Take the window as back only once it has left, or after 8 cycles where it
    // never left, because the detector and synchroniser show the old window for
    // up to three cycles after a step.
    assign window_back = near_flag && (seen_low || timer >= BLANK_CYCLES);

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            running_ratio <= RATIO_RESET;
            running_code  <= CODE_RESET;
            step_ratio    <= RATIO_RESET;
            divide_start  <= 1'b0;
            code_ready    <= 1'b0;
            holdoff       <= 1'b0;
            timer         <= '0;
            held          <= '0;
            seen_low      <= 1'b0;
        end else begin
            divide_start <= 1'b0;
            code_ready   <= 1'b0;

            // Follow the register outside lock
            if (follow) begin
                state         <= IDLE;
                running_ratio <= target_ratio;
                holdoff       <= 1'b0;

            // Compute the acquire code for the running ratio
            end else if (request_code) begin
                state        <= CODE;
                divide_start <= 1'b1;
            end else if (state == CODE) begin
                if (divide_done) begin
                    running_code <= divide_code;
                    code_ready   <= 1'b1;
                    state        <= IDLE;
                end

            // Leave the walk where lock ends
            end else if (!walk) begin
                state   <= IDLE;
                holdoff <= 1'b0;

            // Start a step of one towards the target
            end else if (state == IDLE) begin
                if (target_ratio != running_ratio && target_inside) begin
                    step_ratio   <= target_ratio > running_ratio ? running_ratio + 5'd1
                                                                 : running_ratio - 5'd1;
                    divide_start <= 1'b1;
                    state        <= STEP;
                end

            // Take the step and its code together
            end else if (state == STEP) begin
                if (divide_done) begin
                    running_ratio <= step_ratio;
                    running_code  <= divide_code;
                    holdoff       <= 1'b1;
                    timer         <= '0;
                    held          <= '0;
                    seen_low      <= 1'b0;
                    state         <= SETTLE;
                end

            // Wait for the window to hold
            end else begin
                if (timer != GIVE_UP) begin
                    timer <= timer + 8'd1;
                end
                if (timer == GIVE_UP - 8'd1) begin
                    holdoff <= 1'b0;
                end
                if (!near_flag) begin
                    seen_low <= 1'b1;
                    held     <= '0;
                end else if (window_back) begin
                    held <= held + 4'd1;

                    // End the hold-off only once the window has held for 8 cycles
                    if (held == HELD_CYCLES - 4'd1) begin
                        holdoff <= 1'b0;
                        state   <= IDLE;
                    end
                end
            end
        end
    end

    // Present the ratio and its code on the falling edge
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            ratio <= RATIO_RESET;
            code  <= CODE_RESET;
        end else begin
            ratio <= running_ratio;
            code  <= running_code;
        end
    end

endmodule
