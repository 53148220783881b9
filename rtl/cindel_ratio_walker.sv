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
    input  logic        assist,
    output logic [4:0]  running_ratio,
    output logic [4:0]  running_code,
    output logic [4:0]  ratio,
    output logic [4:0]  code,
    output logic        code_ready,
    output logic        holdoff,
    output logic        out_of_band,
    output logic        assist_up,
    output logic        assist_down
);

    localparam logic [4:0] RATIO_RESET  = 5'd21;
    localparam logic [4:0] CODE_RESET   = 5'd22;
    localparam logic [7:0] BLANK_CYCLES = 8'd8;
    localparam logic [7:0] GIVE_UP      = 8'd160;
    localparam logic [3:0] HELD_CYCLES  = 4'd8;

    // Cycles from the step to the packet's first rising edge. The ratio
    // leaves on the falling edge after the step and the counters load it just
    // before the next rising edge, so the packet starts after the load.
    localparam logic [2:0] ASSIST_DELAY = 3'd1;

    typedef enum logic [1:0] {
        IDLE,
        CODE,
        STEP,
        SETTLE
    } walker_state_t;

    walker_state_t state;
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
    logic          step_taken;
    logic [1:0]    packet_cycles;
    logic          assist_sign;
    logic [1:0]    assist_cycles;
    logic [2:0]    assist_count;
    logic [2:0]    assist_next;
    logic          packet_on;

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

    // Charge packet of the relock assist, in whole reference cycles.
    // A step of one moves vtune by fref / Kvco, a charge C fref / Kvco, which
    // the pump delivers in T = C fref / (Kvco Icp). The code holds Icp at
    // 2 uA x 22 N fref / fc. The filter holds C = 50.4 pF with its pins and
    // wires, and the drawn ring's Kvco is about 0.556 x 50.4 / 29.0 fc per
    // volt, so C / Kvco and T = 1.185 us / N stay as they were with the
    // schematic ring and its 29.0 pF: 47.4 / N cycles of 25 ns, rounded here
    // for the new ratio, whose code the pump has during the packet. Whole
    // cycles gave a shorter worst relock on the model than half cycles.
    always_comb begin
        case (step_ratio)
            5'd14:   packet_cycles = 2'd3;
            5'd15:   packet_cycles = 2'd3;
            5'd16:   packet_cycles = 2'd3;
            5'd17:   packet_cycles = 2'd3;
            5'd18:   packet_cycles = 2'd3;
            5'd19:   packet_cycles = 2'd2;
            5'd20:   packet_cycles = 2'd2;
            5'd21:   packet_cycles = 2'd2;
            5'd22:   packet_cycles = 2'd2;
            5'd23:   packet_cycles = 2'd2;
            5'd24:   packet_cycles = 2'd2;
            5'd25:   packet_cycles = 2'd2;
            5'd26:   packet_cycles = 2'd2;
            5'd27:   packet_cycles = 2'd2;
            5'd28:   packet_cycles = 2'd2;
            default: packet_cycles = 2'd0;
        endcase
    end

    // Arm one packet where a walk step is taken with the assist on
    assign step_taken  = walk && !follow && !request_code && state == STEP && divide_done;
    assign assist_next = assist_count - 3'd1;
    assign packet_on   = assist_next != 3'd0 && assist_next <= {1'b0, assist_cycles};

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            assist_sign   <= 1'b0;
            assist_cycles <= '0;
            assist_count  <= '0;
            assist_up     <= 1'b0;
            assist_down   <= 1'b0;

        // Drop a packet where the walk ends
        end else if (!walk || follow || request_code) begin
            assist_count <= '0;
            assist_up    <= 1'b0;
            assist_down  <= 1'b0;

        // Take the sign and length with the step
        end else if (step_taken && assist && packet_cycles != 2'd0) begin
            assist_sign   <= step_ratio > running_ratio;
            assist_cycles <= packet_cycles;
            assist_count  <= ASSIST_DELAY + {1'b0, packet_cycles};
            assist_up     <= 1'b0;
            assist_down   <= 1'b0;

        // Hold the packet for its cycles from ASSIST_DELAY cycles after the step
        end else if (assist_count != 3'd0) begin
            assist_count <= assist_next;
            assist_up    <= packet_on && assist_sign;
            assist_down  <= packet_on && !assist_sign;
        end else begin
            assist_up   <= 1'b0;
            assist_down <= 1'b0;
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
