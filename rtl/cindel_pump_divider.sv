// Pump code divider

`timescale 1ns / 1ps

module cindel_pump_divider (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        start,
    input  logic [4:0]  ratio,
    input  logic [12:0] centre,
    output logic        done,
    output logic [4:0]  code
);

    localparam logic [4:0] CODE_MAX   = 5'd31;
    localparam logic [4:0] CODE_RESET = 5'd22;

    logic [19:0] numerator;
    logic [19:0] divisor_start;
    logic [19:0] remainder;
    logic [19:0] divisor;
    logic [19:0] shifted;
    logic [2:0]  bit_index;
    logic        busy;

    // Round 704 N / M as floor((1408 N + M) / 2M)
    assign numerator     = {5'd0, ratio, 10'd0} + {7'd0, ratio, 8'd0} + {8'd0, ratio, 7'd0}
                         + {7'd0, centre};
    assign divisor_start = {6'd0, centre, 1'b0};
    assign shifted       = divisor << bit_index;

    // Restore one quotient bit a cycle
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            remainder <= '0;
            divisor   <= '0;
            bit_index <= '0;
            busy      <= 1'b0;
            done      <= 1'b0;
            code      <= CODE_RESET;
        end else begin
            done <= 1'b0;
            if (start) begin

                // Saturate where the quotient needs a sixth bit
                if (centre == '0 || numerator >= (divisor_start << 5)) begin
                    code <= CODE_MAX;
                    done <= 1'b1;
                    busy <= 1'b0;
                end else begin
                    remainder <= numerator;
                    divisor   <= divisor_start;
                    bit_index <= 3'd4;
                    busy      <= 1'b1;
                    code      <= '0;
                end
            end else if (busy) begin
                if (remainder >= shifted) begin
                    remainder       <= remainder - shifted;
                    code[bit_index] <= 1'b1;
                end
                if (bit_index == 3'd0) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end else begin
                    bit_index <= bit_index - 3'd1;
                end
            end
        end
    end

endmodule
