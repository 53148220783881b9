// Control stub with every output known

`timescale 1ns / 1ps

module cindel_control (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       near,
    input  logic       reg_write,
    input  logic [2:0] reg_address,
    input  logic [7:0] reg_write_data,
    output logic [7:0] reg_read_data,
    output logic [3:0] band,
    output logic [4:0] icp,
    output logic [4:0] ratio,
    output logic       preset,
    output logic       bias_en,
    output logic       clk_enable,
    output logic       lock,
    output logic       lol,
    output logic       cal_fail,
    output logic       ratio_err,
    output logic       assist_up,
    output logic       assist_down
);

    // Hold a flop in reset
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            lock <= 1'b0;
        end else begin
            lock <= near && fb;
        end
    end

    // Tie the rest
    assign reg_read_data = {5'd0, reg_address};
    assign band          = 4'd8;
    assign icp           = 5'd20;
    assign ratio         = 5'd21;
    assign preset        = 1'b1;
    assign bias_en       = rst_n;
    assign clk_enable    = 1'b0;
    assign lol           = reg_write;
    assign cal_fail      = reg_write_data[0];
    assign ratio_err     = 1'b0;
    assign assist_up     = 1'b0;
    assign assist_down   = 1'b0;

endmodule
