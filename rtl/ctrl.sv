// ==========================================================================================
// ctrl.sv : control logic of ringclock
// ==========================================================================================

`timescale 1ns / 1fs

module ctrl #(
    parameter int WINDOW          = 32,
    parameter int REGULATOR_WAIT  = 10000,
    parameter int PRESET_WAIT     = 128,
    parameter int LOCK_WINDOWS    = 4,
    parameter int ACQUIRE_WINDOWS = 20,
    parameter int START_TIMEOUT   = 64
) (
    input  logic       ref_clk,
    input  logic       fb,
    input  logic       rst_n,

    // register port
    input  logic       reg_we,
    input  logic [1:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,

    // controls
    output logic       bias_en,
    output logic       ldo_en,
    output logic       ring_en,
    output logic [3:0] l,
    output logic [3:0] n,
    output logic [1:0] m,
    output logic       cp_en,
    output logic       preset,
    output logic       out_en,

    // status
    output logic       lock,
    output logic       cal_fail,
    output logic [3:0] band,
    output logic       reg_ready
);

    localparam int WIDTH = 8;

    logic             rst_sync_n;
    logic [WIDTH-1:0] fb_gray;
    logic             measure;
    logic             done;
    logic [WIDTH-1:0] count;
    logic [3:0]       ratio;
    logic [1:0]       divide;
    logic             override;
    logic [3:0]       override_band;
    logic             restart;

    reset_sync u_reset (
        .ref_clk    (ref_clk),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    fb_counter #(.WIDTH(WIDTH)) u_fb_counter (
        .fb    (fb),
        .rst_n (rst_sync_n),
        .gray  (fb_gray)
    );

    window_counter #(
        .WIDTH         (WIDTH),
        .WINDOW        (WINDOW),
        .START_TIMEOUT (START_TIMEOUT)
    ) u_window (
        .ref_clk (ref_clk),
        .rst_n   (rst_sync_n),
        .fb_gray (fb_gray),
        .measure (measure),
        .done    (done),
        .count   (count)
    );

    sequencer #(
        .WIDTH           (WIDTH),
        .WINDOW          (WINDOW),
        .REGULATOR_WAIT  (REGULATOR_WAIT),
        .PRESET_WAIT     (PRESET_WAIT),
        .LOCK_WINDOWS    (LOCK_WINDOWS),
        .ACQUIRE_WINDOWS (ACQUIRE_WINDOWS)
    ) u_sequencer (
        .ref_clk       (ref_clk),
        .rst_n         (rst_sync_n),
        .ratio         (ratio),
        .divide        (divide),
        .override      (override),
        .override_band (override_band),
        .restart       (restart),
        .done          (done),
        .count         (count),
        .measure       (measure),
        .bias_en       (bias_en),
        .ldo_en        (ldo_en),
        .ring_en       (ring_en),
        .l             (l),
        .n             (n),
        .m             (m),
        .cp_en         (cp_en),
        .preset        (preset),
        .out_en        (out_en),
        .lock          (lock),
        .cal_fail      (cal_fail),
        .band          (band),
        .reg_ready     (reg_ready)
    );

    registers u_registers (
        .ref_clk       (ref_clk),
        .rst_n         (rst_sync_n),
        .reg_we        (reg_we),
        .reg_addr      (reg_addr),
        .reg_wdata     (reg_wdata),
        .reg_rdata     (reg_rdata),
        .ratio         (ratio),
        .divide        (divide),
        .override      (override),
        .override_band (override_band),
        .restart       (restart),
        .lock          (lock),
        .cal_fail      (cal_fail),
        .reg_ready     (reg_ready),
        .band          (band)
    );

endmodule
