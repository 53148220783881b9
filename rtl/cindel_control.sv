// Cindel control logic

`timescale 1ns / 1ps

// Keep the port name near. Verilator renames the C++ symbol itself, and the
// name is shared with the detector and the model.
/* verilator lint_off SYMRSVDWORD */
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
/* verilator lint_on SYMRSVDWORD */

    logic        reset_n;
    logic        near_sync;
    logic [4:0]  target_ratio;
    logic        ratio_written;
    logic        band_written;
    logic        band_held;
    logic        enable;
    logic        auto_relock;
    logic        relock_assist;
    logic        band_override;
    logic [3:0]  band_auto;
    logic [3:0]  override_band;
    logic [4:0]  icp_auto;
    logic [4:0]  icp_selected;
    logic        set_lol;
    logic        search_clear;
    logic        search_start;
    logic        search_done;
    logic        search_found;
    logic [12:0] chosen_centre;
    logic        count_start;
    logic        count_done;
    logic [12:0] count_centre;
    logic        follow;
    logic        request_code;
    logic        code_ready;
    logic        acquiring;
    logic        walk;
    logic        holdoff;
    logic        out_of_band;
    logic        lock_found;
    logic        lock_lost;
    logic [4:0]  running_ratio;
    logic [4:0]  running_code;

    // Assert reset at once and release it on the reference
    cindel_synchronizer #(.WIDTH(1)) reset_release (
        .clk      (clk_ref),
        .rst_n    (rst_n),
        .data_in  (1'b1),
        .data_out (reset_n)
    );

    // Bring near into the reference domain
    cindel_synchronizer #(.WIDTH(1)) near_crossing (
        .clk      (clk_ref),
        .rst_n    (reset_n),
        .data_in  (near),
        .data_out (near_sync)
    );

    // Registers
    cindel_registers registers (
        .clk_ref        (clk_ref),
        .rst_n          (reset_n),
        .reg_write      (reg_write),
        .reg_address    (reg_address),
        .reg_write_data (reg_write_data),
        .reg_read_data  (reg_read_data),
        .band_auto      (band_auto),
        .icp_auto       (icp_auto),
        .icp_running    (running_code),
        .lock           (lock),
        .cal_fail       (cal_fail),
        .clk_enable     (clk_enable),
        .set_lol        (set_lol),
        .band_held      (band_held),
        .target_ratio   (target_ratio),
        .ratio_written  (ratio_written),
        .band_written   (band_written),
        .enable         (enable),
        .auto_relock    (auto_relock),
        .relock_assist  (relock_assist),
        .band_override  (band_override),
        .override_band  (override_band),
        .band           (band),
        .icp            (icp_selected),
        .lol            (lol),
        .ratio_err      (ratio_err)
    );

    // Hold the pump off while the preset is closed. The pump would otherwise
    // drive its full current against the preset switch, and vtune would leave
    // vmid during BIAS and SEARCH.
    assign icp = preset ? 5'd0 : icp_selected;

    // Sequencer
    cindel_sequencer sequencer (
        .clk_ref       (clk_ref),
        .rst_n         (reset_n),
        .enable        (enable),
        .auto_relock   (auto_relock),
        .ratio_written (ratio_written),
        .band_written  (band_written),
        .search_done   (search_done),
        .search_found  (search_found),
        .code_ready    (code_ready),
        .lock_found    (lock_found),
        .lock_lost     (lock_lost),
        .out_of_band   (out_of_band),
        .bias_en       (bias_en),
        .preset        (preset),
        .clk_enable    (clk_enable),
        .lock          (lock),
        .cal_fail      (cal_fail),
        .set_lol       (set_lol),
        .search_clear  (search_clear),
        .search_start  (search_start),
        .follow        (follow),
        .request_code  (request_code),
        .acquiring     (acquiring),
        .walk          (walk),
        .band_held     (band_held)
    );

    // Frequency counter
    cindel_frequency_counter frequency_counter (
        .clk_ref (clk_ref),
        .rst_n   (reset_n),
        .fb      (fb),
        .start   (count_start),
        .ratio   (running_ratio),
        .done    (count_done),
        .centre  (count_centre)
    );

    // Band search
    cindel_band_search band_search (
        .clk_ref       (clk_ref),
        .rst_n         (reset_n),
        .clear         (search_clear),
        .start         (search_start),
        .ratio         (running_ratio),
        .band_override (band_override),
        .override_band (override_band),
        .count_done    (count_done),
        .count_centre  (count_centre),
        .count_start   (count_start),
        .band          (band_auto),
        .done          (search_done),
        .found         (search_found),
        .chosen_centre (chosen_centre)
    );

    // Ratio walker and pump code
    cindel_ratio_walker ratio_walker (
        .clk_ref       (clk_ref),
        .rst_n         (reset_n),
        .follow        (follow),
        .request_code  (request_code),
        .walk          (walk),
        .target_ratio  (target_ratio),
        .centre        (chosen_centre),
        .near_flag     (near_sync),
        .assist        (relock_assist),
        .running_ratio (running_ratio),
        .running_code  (running_code),
        .ratio         (ratio),
        .code          (icp_auto),
        .code_ready    (code_ready),
        .holdoff       (holdoff),
        .out_of_band   (out_of_band),
        .assist_up     (assist_up),
        .assist_down   (assist_down)
    );

    // Lock detector
    cindel_lock_detector lock_detector (
        .clk_ref    (clk_ref),
        .rst_n      (reset_n),
        .near_flag  (near_sync),
        .acquiring  (acquiring),
        .locked     (walk),
        .holdoff    (holdoff),
        .lock_found (lock_found),
        .lock_lost  (lock_lost)
    );

endmodule
