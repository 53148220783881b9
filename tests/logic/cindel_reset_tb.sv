// Reset test of the control logic

`timescale 1ns / 1ps

module cindel_reset_tb;

    localparam int OUTPUT_BITS = 31;

    logic                   clk_ref = 1'b0;
    logic                   rst_n;
    logic                   fb = 1'b0;
    logic                   near = 1'b0;
    logic                   reg_write = 1'b0;
    logic [2:0]             reg_address = 3'd0;
    logic [7:0]             reg_write_data = 8'd0;
    logic [7:0]             reg_read_data;
    logic [3:0]             band;
    logic [4:0]             icp;
    logic [4:0]             ratio;
    logic                   preset;
    logic                   bias_en;
    logic                   clk_enable;
    logic                   lock;
    logic                   lol;
    logic                   cal_fail;
    logic                   ratio_err;
    logic                   assist_up;
    logic                   assist_down;
    logic [OUTPUT_BITS-1:0] unknown;
    int                     unknown_count;

    cindel_control dut (
        .clk_ref        (clk_ref),
        .rst_n          (rst_n),
        .fb             (fb),
        .near           (near),
        .reg_write      (reg_write),
        .reg_address    (reg_address),
        .reg_write_data (reg_write_data),
        .reg_read_data  (reg_read_data),
        .band           (band),
        .icp            (icp),
        .ratio          (ratio),
        .preset         (preset),
        .bias_en        (bias_en),
        .clk_enable     (clk_enable),
        .lock           (lock),
        .lol            (lol),
        .cal_fail       (cal_fail),
        .ratio_err      (ratio_err),
        .assist_up      (assist_up),
        .assist_down    (assist_down)
    );

    // Run the 40 MHz reference
    always #12.5 clk_ref = ~clk_ref;

    // Mark every unknown output bit, reading each register address
    task automatic sample(input string label);
        logic [OUTPUT_BITS-1:0] outputs;
        int                     found;
        found = 0;
        for (int address = 0; address < 8; address++) begin
            reg_address = address[2:0];
            #0.1;
            outputs = {reg_read_data, band, icp, ratio, preset, bias_en, clk_enable,
                       lock, lol, cal_fail, ratio_err, assist_up, assist_down};
            for (int i = 0; i < OUTPUT_BITS; i++) begin
                if ($isunknown(outputs[i])) begin
                    unknown[i] = 1'b1;
                    found++;
                end
            end
        end
        reg_address = 3'd0;
        $display("sample %s: %0d unknown", label, found);
    endtask

    initial begin
        unknown = '0;

        // Hold reset with the ring stopped
        #1 rst_n = 1'b0;
        repeat (4) @(posedge clk_ref);
        #2 sample("in reset");

        // Release and watch a few cycles
        @(negedge clk_ref) rst_n = 1'b1;
        #2 sample("at release");
        for (int cycle = 1; cycle <= 5; cycle++) begin
            @(posedge clk_ref);
            #2 sample($sformatf("cycle %0d after release", cycle));
        end

        // Count the union
        unknown_count = 0;
        for (int i = 0; i < OUTPUT_BITS; i++) begin
            if (unknown[i]) begin
                unknown_count++;
            end
        end
        $display("unknown output bits = %0d", unknown_count);
        $finish;
    end

endmodule
