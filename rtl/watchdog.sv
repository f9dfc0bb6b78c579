// ==========================================================================================
// watchdog.sv : stopped-reference detector on fb
// ==========================================================================================

`timescale 1ns / 1fs

module watchdog #(
    parameter int STOP_EDGES = 16
) (
    input  logic fb,
    input  logic rst_n,
    input  logic ref_toggle,
    input  logic ack,
    output logic ref_stopped
);

    localparam int EDGE_WIDTH = $clog2(STOP_EDGES + 1);

    logic                  toggle_sync;
    logic                  toggle_last;
    logic                  ack_sync;
    logic [EDGE_WIDTH-1:0] edges;

    synchroniser u_toggle (
        .clk   (fb),
        .rst_n (rst_n),
        .d     (ref_toggle),
        .q     (toggle_sync)
    );

    synchroniser u_ack (
        .clk   (fb),
        .rst_n (rst_n),
        .d     (ack),
        .q     (ack_sync)
    );

    // fb edges since the last reference toggle
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            toggle_last <= 1'b0;
            edges       <= '0;
        end else begin
            toggle_last <= toggle_sync;
            if (toggle_sync != toggle_last)
                edges <= '0;
            else if (edges != EDGE_WIDTH'(STOP_EDGES))
                edges <= edges + 1'b1;
        end
    end

    // The flag is held until the reference domain has acknowledged it, because that domain
    // only runs again once ref is back and must still see the flag then.
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n)
            ref_stopped <= 1'b0;
        else if (ack_sync)
            ref_stopped <= 1'b0;
        else if (edges == EDGE_WIDTH'(STOP_EDGES))
            ref_stopped <= 1'b1;
    end

endmodule
