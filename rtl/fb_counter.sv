// ==========================================================================================
// fb_counter.sv : Gray count of feedback edges
// ==========================================================================================

`timescale 1ns / 1fs

module fb_counter #(
    parameter int WIDTH = 8
) (
    input  logic             fb,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);

    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] binary_next;

    assign binary_next = binary + 1'b1;

    // fb is stopped while the ring is off, so the reset must not wait for an edge
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end
    end

endmodule
