// ==========================================================================================
// window_counter.sv : feedback cycles per reference window
// ==========================================================================================

`timescale 1ns / 1fs

module window_counter #(
    parameter int WIDTH         = 8,
    parameter int WINDOW        = 32,
    parameter int START_TIMEOUT = 64
) (
    input  logic             ref_clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] fb_gray,
    input  logic             measure,
    output logic             done,
    output logic [WIDTH-1:0] count
);

    // --------------------------------------------------------------------------------------
    // Synchroniser and decode
    // --------------------------------------------------------------------------------------
    // Everything here runs on the falling edge of ref. In lock the rising edges of ref and
    // fb coincide, and a sample taken there would read the count one high or one low.

    logic [WIDTH-1:0] sync_first;
    logic [WIDTH-1:0] sync_second;
    logic [WIDTH-1:0] fb_count;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_first  <= '0;
            sync_second <= '0;
        end else begin
            sync_first  <= fb_gray;
            sync_second <= sync_first;
        end
    end

    function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] gray);
        logic [WIDTH-1:0] binary;
        binary[WIDTH-1] = gray[WIDTH-1];
        for (int bit_index = WIDTH - 2; bit_index >= 0; bit_index--)
            binary[bit_index] = binary[bit_index+1] ^ gray[bit_index];
        return binary;
    endfunction

    assign fb_count = gray_to_binary(sync_second);

    // --------------------------------------------------------------------------------------
    // Windows
    // --------------------------------------------------------------------------------------

    typedef enum logic [1:0] {IDLE, ARM, RUN} state_t;

    localparam int TIMER_WIDTH = $clog2(WINDOW > START_TIMEOUT ? WINDOW : START_TIMEOUT) + 1;
    localparam int FLUSH       = 2;

    state_t                 state;
    logic [WIDTH-1:0]       last_count;
    logic [1:0]             advances;
    logic [TIMER_WIDTH-1:0] timer;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            last_count <= '0;
            advances   <= '0;
            timer      <= '0;
            done       <= 1'b0;
            count      <= '0;
        end else begin
            done <= 1'b0;

            if (!measure) begin
                state <= IDLE;
            end else begin
                case (state)

                    // arm on measure
                    IDLE: begin
                        state      <= ARM;
                        last_count <= fb_count;
                        advances   <= '0;
                        timer      <= '0;
                    end

                    // The count seen here lags fb by two falling edges, so the first two
                    // samples after measure rises can still carry edges from before the ring
                    // stopped. They only set the baseline, and the window opens on the second
                    // change after it, once the ring has really restarted.
                    ARM: begin
                        timer <= timer + 1'b1;
                        if (timer < TIMER_WIDTH'(FLUSH)) begin
                            last_count <= fb_count;
                        end else if (fb_count != last_count) begin
                            last_count <= fb_count;
                            advances   <= advances + 1'b1;
                            if (advances == 2'd1) begin
                                state <= RUN;
                                timer <= '0;
                            end
                        end else if (timer == TIMER_WIDTH'(START_TIMEOUT - 1)) begin
                            done  <= 1'b1;
                            count <= '0;
                            state <= IDLE;
                        end
                    end

                    // back-to-back windows
                    RUN: begin
                        if (timer == TIMER_WIDTH'(WINDOW - 1)) begin
                            done       <= 1'b1;
                            count      <= fb_count - last_count;
                            last_count <= fb_count;
                            timer      <= '0;
                        end else begin
                            timer <= timer + 1'b1;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
