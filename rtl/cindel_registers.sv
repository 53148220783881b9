// Register block

`timescale 1ns / 1ps

module cindel_registers (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       reg_write,
    input  logic [2:0] reg_address,
    input  logic [7:0] reg_write_data,
    output logic [7:0] reg_read_data,
    input  logic [3:0] band_auto,
    input  logic [4:0] icp_auto,
    input  logic [4:0] icp_running,
    input  logic       lock,
    input  logic       cal_fail,
    input  logic       clk_enable,
    input  logic       set_lol,
    input  logic       band_held,
    output logic [4:0] target_ratio,
    output logic       ratio_written,
    output logic       band_written,
    output logic       enable,
    output logic       auto_relock,
    output logic       relock_assist,
    output logic       band_override,
    output logic [3:0] override_band,
    output logic [3:0] band,
    output logic [4:0] icp,
    output logic       lol,
    output logic       ratio_err
);

    localparam logic [2:0] ADDRESS_RATIO  = 3'd0;
    localparam logic [2:0] ADDRESS_CTRL   = 3'd1;
    localparam logic [2:0] ADDRESS_BAND   = 3'd2;
    localparam logic [2:0] ADDRESS_ICP    = 3'd3;
    localparam logic [2:0] ADDRESS_STATUS = 3'd4;
    localparam logic [4:0] RATIO_MIN      = 5'd14;
    localparam logic [4:0] RATIO_MAX      = 5'd28;
    localparam logic [4:0] RATIO_RESET    = 5'd21;

    logic       icp_override;
    logic [3:0] band_register;
    logic [4:0] icp_register;
    logic       write_ratio;
    logic       write_ctrl;
    logic       write_band;
    logic       write_icp;
    logic       write_status;
    logic [4:0] written_ratio;
    logic       ratio_legal;

    // Decode the write
    assign write_ratio   = reg_write && reg_address == ADDRESS_RATIO;
    assign write_ctrl    = reg_write && reg_address == ADDRESS_CTRL;
    assign write_band    = reg_write && reg_address == ADDRESS_BAND;
    assign write_icp     = reg_write && reg_address == ADDRESS_ICP;
    assign write_status  = reg_write && reg_address == ADDRESS_STATUS;
    assign written_ratio = reg_write_data[4:0];
    assign ratio_legal   = reg_write_data[7:5] == 3'd0
                        && written_ratio >= RATIO_MIN && written_ratio <= RATIO_MAX;

    // Ratio, refused outside 14 to 28
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            target_ratio  <= RATIO_RESET;
            ratio_written <= 1'b0;
        end else begin
            ratio_written <= write_ratio && ratio_legal;
            if (write_ratio && ratio_legal) begin
                target_ratio <= written_ratio;
            end
        end
    end

    // Control bits, enabled with automatic relock and no assist out of reset
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            enable        <= 1'b1;
            auto_relock   <= 1'b1;
            band_override <= 1'b0;
            icp_override  <= 1'b0;
            relock_assist <= 1'b0;
        end else if (write_ctrl) begin
            enable        <= reg_write_data[0];
            auto_relock   <= reg_write_data[1];
            band_override <= reg_write_data[2];
            icp_override  <= reg_write_data[3];
            relock_assist <= reg_write_data[4];
        end
    end

    // Band and pump code track the logic until overridden. A band written
    // with the override restarts the count of the band. Track the walker's
    // rising-edge copy of the code, because its falling-edge copy leaves only
    // half a period to this flip-flop.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            band_register <= 4'd8;
            icp_register  <= 5'd22;
            band_written  <= 1'b0;
        end else begin
            band_written <= write_band && band_override;
            if (!band_override) begin
                band_register <= band_auto;
            end else if (write_band) begin
                band_register <= reg_write_data[3:0];
            end
            if (!icp_override) begin
                icp_register <= icp_running;
            end else if (write_icp) begin
                icp_register <= reg_write_data[4:0];
            end
        end
    end

    // Keep the band in use until the sequencer lets it go, so that a written
    // band reaches the ring only after clk_out is gated and the preset closed
    assign band          = (band_override && !band_held) ? band_register : band_auto;
    assign override_band = band_register;
    assign icp           = icp_override ? icp_register : icp_auto;

    // Sticky flags, set wins over a clear in the same cycle
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            lol       <= 1'b0;
            ratio_err <= 1'b0;
        end else begin
            if (set_lol) begin
                lol <= 1'b1;
            end else if (write_status && reg_write_data[1]) begin
                lol <= 1'b0;
            end
            if (write_ratio && !ratio_legal) begin
                ratio_err <= 1'b1;
            end else if (write_status && reg_write_data[3]) begin
                ratio_err <= 1'b0;
            end
        end
    end

    // Read back. Read the automatic pump code from the walker's rising-edge
    // copy, which leads the pump's falling-edge copy by half a period, because
    // the falling-edge copy left only half a period through this multiplexer.
    always_comb begin
        case (reg_address)
            ADDRESS_RATIO:  reg_read_data = {3'd0, target_ratio};
            ADDRESS_CTRL:   reg_read_data = {3'd0, relock_assist, icp_override, band_override, auto_relock, enable};
            ADDRESS_BAND:   reg_read_data = {4'd0, band};
            ADDRESS_ICP:    reg_read_data = {3'd0, icp_override ? icp_register : icp_running};
            ADDRESS_STATUS: reg_read_data = {3'd0, !clk_enable, ratio_err, cal_fail, lol, lock};
            default:        reg_read_data = 8'd0;
        endcase
    end

endmodule
