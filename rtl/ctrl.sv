// ==========================================================================================
// ctrl.sv : control logic of ringclock
// ==========================================================================================

`timescale 1ns / 1fs

module ctrl #(
    parameter int WINDOW            = 32,
    parameter int REGULATOR_WAIT    = 10000,
    parameter int REGULATOR_TIMEOUT = 10000,
    parameter int PRESET_WAIT       = 128,
    parameter int LOCK_WINDOWS      = 4,
    parameter int LOCK_BUDGET       = 750,
    parameter int SEARCH_BUDGET     = 250,
    parameter int LOCK_HOLD         = 8,
    parameter int VREG_OK_CYCLES    = 16,
    parameter int START_TIMEOUT     = 64,
    parameter int STOP_EDGES        = 16
) (
    input  logic       ref_clk,
    input  logic       fb,
    input  logic       rst_n,
    input  logic       vreg_ok,
    input  logic       wide,

    // register port
    input  logic       reg_we,
    input  logic [2:0] reg_addr,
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
    output logic       reg_ready,
    output logic       reg_fail,
    output logic       lock_late,
    output logic       ref_lost,
    output logic       vreg_lost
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
    logic             vreg_ok_sync;
    logic             wide_sync;
    logic [2:0]       ref_cycles;
    logic [2:0]       ref_gray;
    logic             ref_stopped;
    logic             ref_stop_seen;
    logic             stop_ack;
    logic             lock_held;
    logic             out_en_held;

    reset_sync u_reset (
        .ref_clk    (ref_clk),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    // --------------------------------------------------------------------------------------
    // Feedback domain
    // --------------------------------------------------------------------------------------

    fb_counter #(.WIDTH(WIDTH)) u_fb_counter (
        .fb    (fb),
        .rst_n (rst_sync_n),
        .gray  (fb_gray)
    );

    watchdog #(.STOP_EDGES(STOP_EDGES)) u_watchdog (
        .fb          (fb),
        .rst_n       (rst_sync_n),
        .ref_gray    (ref_gray),
        .ack         (stop_ack),
        .ref_stopped (ref_stopped)
    );

    // --------------------------------------------------------------------------------------
    // Reference domain
    // --------------------------------------------------------------------------------------

    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            ref_cycles <= '0;
            ref_gray   <= '0;
            stop_ack   <= 1'b0;
        end else begin
            ref_cycles <= ref_cycles + 1'b1;
            ref_gray   <= ref_cycles ^ (ref_cycles >> 1);
            stop_ack   <= ref_stop_seen;
        end
    end

    synchroniser u_stop_sync (
        .clk   (ref_clk),
        .rst_n (rst_sync_n),
        .d     (ref_stopped),
        .q     (ref_stop_seen)
    );

    synchroniser u_vreg_sync (
        .clk   (ref_clk),
        .rst_n (rst_sync_n),
        .d     (vreg_ok),
        .q     (vreg_ok_sync)
    );

    // The detector's wide flag changes a threshold after each of its pulses starts, which is
    // asynchronous to ref_clk, and holds until the next pulse.
    synchroniser u_wide_sync (
        .clk   (ref_clk),
        .rst_n (rst_sync_n),
        .d     (wide),
        .q     (wide_sync)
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
        .WIDTH             (WIDTH),
        .WINDOW            (WINDOW),
        .REGULATOR_WAIT    (REGULATOR_WAIT),
        .REGULATOR_TIMEOUT (REGULATOR_TIMEOUT),
        .PRESET_WAIT       (PRESET_WAIT),
        .LOCK_WINDOWS      (LOCK_WINDOWS),
        .LOCK_BUDGET       (LOCK_BUDGET),
        .SEARCH_BUDGET     (SEARCH_BUDGET),
        .LOCK_HOLD         (LOCK_HOLD),
        .VREG_OK_CYCLES    (VREG_OK_CYCLES)
    ) u_sequencer (
        .ref_clk       (ref_clk),
        .rst_n         (rst_sync_n),
        .vreg_ok       (vreg_ok_sync),
        .wide          (wide_sync),
        .ref_stop_seen (ref_stop_seen),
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
        .out_en        (out_en_held),
        .lock          (lock_held),
        .cal_fail      (cal_fail),
        .band          (band),
        .reg_ready     (reg_ready),
        .reg_fail      (reg_fail),
        .lock_late     (lock_late),
        .ref_lost      (ref_lost),
        .vreg_lost     (vreg_lost)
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
        .lock          (lock_held),
        .cal_fail      (cal_fail),
        .reg_ready     (reg_ready),
        .reg_fail      (reg_fail),
        .lock_late     (lock_late),
        .ref_lost      (ref_lost),
        .vreg_lost     (vreg_lost),
        .band          (band)
    );

    // The sequencer's flops freeze with ref, so the watchdog gates lock and out_en directly.
    // Its flag is held until the sequencer has cleared both.
    assign lock   = lock_held && !ref_stopped;
    assign out_en = out_en_held && !ref_stopped;

endmodule
