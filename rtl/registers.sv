// ==========================================================================================
// registers.sv : ratio, output divider, band override and status
// ==========================================================================================

`timescale 1ns / 1fs

module registers (
    input  logic       ref_clk,
    input  logic       rst_n,

    // register port
    input  logic       reg_we,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,

    // settings
    output logic [3:0] ratio,
    output logic [1:0] divide,
    output logic       override,
    output logic [3:0] override_band,
    output logic       restart,

    // status
    input  logic       lock,
    input  logic       cal_fail,
    input  logic       reg_ready,
    input  logic       reg_fail,
    input  logic       lock_late,
    input  logic       ref_lost,
    input  logic       vreg_lost,
    input  logic [3:0] band
);

    localparam logic [2:0] ADDR_RATIO  = 3'd0;
    localparam logic [2:0] ADDR_DIVIDE = 3'd1;
    localparam logic [2:0] ADDR_BAND   = 3'd2;
    localparam logic [2:0] ADDR_STATUS = 3'd3;
    localparam logic [2:0] ADDR_EVENTS = 3'd4;

    // The feedback divider counts 6 to 12 only, so a ratio outside is held at the nearer end.
    logic [3:0] ratio_field;
    logic [3:0] ratio_written;

    assign ratio_field   = reg_wdata[3:0];
    assign ratio_written = (ratio_field < 4'd6)  ? 4'd6 :
                           (ratio_field > 4'd12) ? 4'd12 : ratio_field;

    // writes
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            ratio         <= 4'd12;
            divide        <= 2'd0;
            override      <= 1'b0;
            override_band <= 4'd0;
            restart       <= 1'b0;
        end else begin
            restart <= 1'b0;
            if (reg_we) begin
                case (reg_addr)
                    ADDR_RATIO: begin
                        ratio   <= ratio_written;
                        restart <= 1'b1;
                    end
                    ADDR_DIVIDE: divide <= reg_wdata[1:0];
                    ADDR_BAND: begin
                        override      <= reg_wdata[4];
                        override_band <= reg_wdata[3:0];
                        restart       <= 1'b1;
                    end
                    default: ;
                endcase
            end
        end
    end

    // reads
    always_comb begin
        case (reg_addr)
            ADDR_RATIO:  reg_rdata = {4'd0, ratio};
            ADDR_DIVIDE: reg_rdata = {6'd0, divide};
            ADDR_BAND:   reg_rdata = {3'd0, override, override_band};
            ADDR_STATUS: reg_rdata = {band, reg_fail, reg_ready, cal_fail, lock};
            ADDR_EVENTS: reg_rdata = {5'd0, vreg_lost, ref_lost, lock_late};
            default:     reg_rdata = 8'd0;
        endcase
    end

endmodule
