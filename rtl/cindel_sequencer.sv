// Start-up and lock sequencer

`timescale 1ns / 1ps

module cindel_sequencer (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       auto_relock,
    input  logic       ratio_written,
    input  logic       band_written,
    input  logic       search_done,
    input  logic       search_found,
    input  logic       code_ready,
    input  logic       lock_found,
    input  logic       lock_lost,
    input  logic       out_of_band,
    output logic       bias_en,
    output logic       preset,
    output logic       clk_enable,
    output logic       lock,
    output logic       cal_fail,
    output logic       set_lol,
    output logic       search_clear,
    output logic       search_start,
    output logic       follow,
    output logic       request_code,
    output logic       acquiring,
    output logic       walk,
    output logic       band_held
);

    localparam logic [7:0] BIAS_CYCLES    = 8'd80;
    localparam logic [7:0] ACQUIRE_CYCLES = 8'd160;
    localparam logic [7:0] GATE_CYCLES    = 8'd4;
    localparam logic [7:0] STOP_CYCLES    = 8'd4;

    typedef enum logic [3:0] {
        RESET   = 4'd0,
        BIAS    = 4'd1,
        SEARCH  = 4'd2,
        CODE    = 4'd3,
        ACQUIRE = 4'd4,
        LOCKED  = 4'd5,
        GATE    = 4'd6,
        HALT    = 4'd7,
        STOP    = 4'd8
    } sequencer_state_t;

    sequencer_state_t state;
    sequencer_state_t state_next;
    logic [7:0]       timer;
    logic             timer_clear;
    logic             retried;
    logic             retry_next;
    logic             start_next;
    logic             cal_fail_next;
    logic             lol_next;
    logic             restart;

    // Start the search again on a legal ratio or an overriding band
    assign restart = ratio_written || band_written;

    // Hold the band in use from the code to the gate, and one cycle after,
    // so that the band moves only once the preset holds vtune
    function automatic logic holds_band(input sequencer_state_t mode);
        return mode == CODE || mode == ACQUIRE || mode == LOCKED || mode == GATE;
    endfunction

    // Choose the next state
    always_comb begin
        state_next    = state;
        timer_clear   = 1'b0;
        start_next    = 1'b0;
        retry_next    = retried;
        cal_fail_next = cal_fail;
        lol_next      = 1'b0;

        case (state)
            RESET: begin
                if (enable) begin
                    state_next  = BIAS;
                    timer_clear = 1'b1;
                end
            end

            BIAS: begin
                if (timer == BIAS_CYCLES - 8'd1) begin
                    state_next = SEARCH;
                    start_next = 1'b1;
                    retry_next = 1'b0;
                end
            end

            // A restart wins over a done on the same edge, which belongs to the
            // search that the restart ends
            SEARCH: begin
                if (restart) begin
                    start_next = 1'b1;
                    retry_next = 1'b0;
                end else if (search_start) begin
                    state_next = SEARCH;
                end else if (search_done && search_found) begin
                    state_next = CODE;
                end else if (search_done) begin
                    state_next    = HALT;
                    cal_fail_next = 1'b1;
                end
            end

            CODE: begin
                if (restart) begin
                    state_next = SEARCH;
                    start_next = 1'b1;
                    retry_next = 1'b0;
                end else if (code_ready) begin
                    state_next  = ACQUIRE;
                    timer_clear = 1'b1;
                end
            end

            ACQUIRE: begin
                if (restart) begin
                    state_next = SEARCH;
                    start_next = 1'b1;
                    retry_next = 1'b0;
                end else if (lock_found) begin
                    state_next = LOCKED;
                    retry_next = 1'b0;
                end else if (timer == ACQUIRE_CYCLES - 8'd1 && !retried) begin
                    state_next = SEARCH;
                    start_next = 1'b1;
                    retry_next = 1'b1;
                end else if (timer == ACQUIRE_CYCLES - 8'd1) begin
                    state_next    = HALT;
                    cal_fail_next = 1'b1;
                end
            end

            LOCKED: begin
                if (lock_lost) begin
                    lol_next    = 1'b1;
                    timer_clear = 1'b1;
                    if (auto_relock) begin
                        state_next = GATE;
                    end else begin
                        state_next = HALT;
                    end
                end else if (band_written || out_of_band) begin
                    state_next  = GATE;
                    timer_clear = 1'b1;
                end
            end

            GATE: begin
                if (timer == GATE_CYCLES - 8'd1) begin
                    state_next = SEARCH;
                    start_next = 1'b1;
                    retry_next = 1'b0;
                end
            end

            HALT: begin
                if (restart) begin
                    state_next = SEARCH;
                    start_next = 1'b1;
                    retry_next = 1'b0;
                end
            end

            STOP: begin
                if (timer == STOP_CYCLES - 8'd1) begin
                    state_next = RESET;
                end
            end

            default: begin
                state_next = RESET;
            end
        endcase

        // Gate the clock first where the enable is cleared
        if (!enable && state != RESET && state != STOP) begin
            state_next  = STOP;
            timer_clear = 1'b1;
            start_next  = 1'b0;
            lol_next    = 1'b0;
        end

        // Clear CAL_FAIL at each new search
        if (start_next) begin
            cal_fail_next = 1'b0;
        end
    end

    // Register the state and decode its outputs. The preset keeps its
    // setting while stopping, so vtune does not move under a running gate.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state        <= RESET;
            timer        <= '0;
            retried      <= 1'b0;
            bias_en      <= 1'b0;
            preset       <= 1'b1;
            clk_enable   <= 1'b0;
            lock         <= 1'b0;
            cal_fail     <= 1'b0;
            set_lol      <= 1'b0;
            search_clear <= 1'b1;
            search_start <= 1'b0;
            follow       <= 1'b1;
            request_code <= 1'b0;
            acquiring    <= 1'b0;
            walk         <= 1'b0;
            band_held    <= 1'b0;
        end else begin
            state        <= state_next;
            timer        <= (timer_clear || state_next != state) ? 8'd0 : timer + 8'd1;
            retried      <= retry_next;
            cal_fail     <= cal_fail_next;
            set_lol      <= lol_next;
            search_start <= start_next;
            request_code <= state_next == CODE && state != CODE;
            bias_en      <= state_next != RESET;
            preset       <= (state_next == STOP) ? preset
                          : state_next != ACQUIRE && state_next != LOCKED && state_next != GATE;
            clk_enable   <= state_next == LOCKED;
            lock         <= state_next == LOCKED;
            search_clear <= state_next == RESET;
            follow       <= state_next != CODE && state_next != ACQUIRE && state_next != LOCKED
                         && state_next != GATE;
            acquiring    <= state_next == ACQUIRE;
            walk         <= state_next == LOCKED;
            band_held    <= holds_band(state_next) || holds_band(state);
        end
    end

endmodule
