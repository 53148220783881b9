// Control logic for d_cosim

`timescale 1ns / 1ps

module cindel_cosim (
    input  logic [15:0] inputs,
    output logic [22:0] outputs
);

    // Read data stays inside; the loop has no register reader
    /* verilator lint_off PINCONNECTEMPTY */
    cindel_control control (
        .rst_n          (inputs[15]),
        .clk_ref        (inputs[14]),
        .fb             (inputs[13]),
        .near           (inputs[12]),
        .reg_write      (inputs[11]),
        .reg_address    (inputs[10:8]),
        .reg_write_data (inputs[7:0]),
        .reg_read_data  (),
        .band           (outputs[20:17]),
        .icp            (outputs[16:12]),
        .ratio          (outputs[11:7]),
        .preset         (outputs[6]),
        .bias_en        (outputs[5]),
        .clk_enable     (outputs[4]),
        .lock           (outputs[3]),
        .lol            (outputs[2]),
        .cal_fail       (outputs[1]),
        .ratio_err      (outputs[0]),
        .assist_up      (outputs[22]),
        .assist_down    (outputs[21])
    );
    /* verilator lint_on PINCONNECTEMPTY */

endmodule
