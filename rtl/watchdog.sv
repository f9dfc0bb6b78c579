// ==========================================================================================
// watchdog.sv : stopped-reference detector on fb
// ==========================================================================================

`timescale 1ns / 1fs

module watchdog #(
    parameter int STOP_EDGES = 16
) (
    input  logic       fb,
    input  logic       rst_n,
    input  logic [2:0] ref_gray,
    input  logic       ack,
    output logic       ref_stopped
);

    localparam int EDGE_WIDTH = $clog2(STOP_EDGES + 1);

    logic [2:0]            gray_first;
    logic [2:0]            gray_sync;
    logic [2:0]            gray_last;
    logic                  ack_sync;
    logic [EDGE_WIDTH-1:0] edges;

    // The reference is seen as a Gray count of its cycles, not a toggle. A toggle sampled by
    // fb near fref/2 aliases to a level that holds for a hundred edges or more, and the count
    // holds still only near fref/8 and below, far under the slowest search rate.
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            gray_first <= '0;
            gray_sync  <= '0;
        end else begin
            gray_first <= ref_gray;
            gray_sync  <= gray_first;
        end
    end

    synchroniser u_ack (
        .clk   (fb),
        .rst_n (rst_n),
        .d     (ack),
        .q     (ack_sync)
    );

    // fb edges since the reference count last moved
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            gray_last <= '0;
            edges     <= '0;
        end else begin
            gray_last <= gray_sync;
            if (gray_sync != gray_last)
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
