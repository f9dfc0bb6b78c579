// ==========================================================================================
// sequencer.sv : start-up, band search and lock detection
// ==========================================================================================

`timescale 1ns / 1fs

module sequencer #(
    parameter int WIDTH             = 8,
    parameter int WINDOW            = 32,
    parameter int REGULATOR_WAIT    = 10000,
    parameter int REGULATOR_TIMEOUT = 10000,
    parameter int PRESET_WAIT       = 128,
    parameter int LOCK_WINDOWS      = 4,
    parameter int LOCK_BUDGET       = 750,
    parameter int SEARCH_BUDGET     = 250,
    parameter int LOCK_HOLD         = 8,
    parameter int VREG_OK_CYCLES    = 16,
    parameter int ATTEMPTS          = 3
) (
    input  logic             ref_clk,
    input  logic             rst_n,

    // synchronised inputs
    input  logic             vreg_ok,
    input  logic             wide,
    input  logic             ref_stop_seen,

    // registers
    input  logic [3:0]       ratio,
    input  logic [1:0]       divide,
    input  logic             override,
    input  logic [3:0]       override_band,
    input  logic             restart,

    // window counter
    input  logic             done,
    input  logic [WIDTH-1:0] count,
    output logic             measure,

    // controls
    output logic             bias_en,
    output logic             ldo_en,
    output logic             ring_en,
    output logic [3:0]       l,
    output logic [3:0]       n,
    output logic [1:0]       m,
    output logic             cp_en,
    output logic             preset,
    output logic             out_en,

    // status
    output logic             lock,
    output logic             cal_fail,
    output logic [3:0]       band,
    output logic             reg_ready,
    output logic             reg_fail,
    output logic             lock_late,
    output logic             ref_lost,
    output logic             vreg_lost
);

    // --------------------------------------------------------------------------------------
    // State
    // --------------------------------------------------------------------------------------

    typedef enum logic [3:0] {
        OFF, REGULATOR, START, STOP, COUNT, ACQUIRE, LOCKED, RESTART, FAIL
    } state_t;

    typedef enum logic [1:0] {BISECT, NEIGHBOUR, SELECT} step_t;

    localparam int REGULATOR_END = REGULATOR_WAIT + REGULATOR_TIMEOUT;
    localparam int LONGEST_WAIT  = REGULATOR_END > PRESET_WAIT ? REGULATOR_END : PRESET_WAIT;
    localparam int WAIT_WIDTH    = $clog2(LONGEST_WAIT) + 1;
    localparam int TIMER_WIDTH   = $clog2(LOCK_BUDGET + 1);
    localparam int HOLD_WIDTH    = $clog2(LOCK_HOLD + 1);
    localparam int GOOD_WIDTH    = $clog2(VREG_OK_CYCLES + 1);

    // Acquisition gets what the lock budget leaves after the search and the lock count
    // (3 us - 1 us - 4 windows = 11 windows), and the K clean windows come on top.
    localparam int ACQUIRE_WINDOWS = (LOCK_BUDGET - SEARCH_BUDGET - LOCK_WINDOWS * WINDOW) / WINDOW;
    localparam int ACQUIRE_LIMIT   = ACQUIRE_WINDOWS + LOCK_WINDOWS;

    localparam logic [WIDTH-1:0] TARGET  = WIDTH'(WINDOW);
    localparam logic [WIDTH-1:0] LOWEST  = WIDTH'(WINDOW - 1);
    localparam logic [WIDTH-1:0] HIGHEST = WIDTH'(WINDOW + 1);

    state_t                  state;
    step_t                   step;
    logic [WAIT_WIDTH-1:0]   wait_count;
    logic [3:0]              trial;
    logic [1:0]              bit_index;
    logic [3:0]              last_band;
    logic [WIDTH-1:0]        last_count;
    logic [7:0]              windows;
    logic [3:0]              clean;
    logic [1:0]              failures;
    logic [HOLD_WIDTH-1:0]   held;
    logic                    wide_seen;
    logic                    window_clean;
    logic [GOOD_WIDTH-1:0]   vreg_run;
    logic                    vreg_good;
    logic                    powered;
    logic [TIMER_WIDTH-1:0]  lock_timer;
    logic                    timed_restart;
    logic                    stop_seen_last;

    // --------------------------------------------------------------------------------------
    // Neighbour decision
    // --------------------------------------------------------------------------------------
    // The last bisection trial and its neighbour are ordered into a faster and a slower
    // band, and the band whose count is nearer W is kept. The pair brackets the target when
    // the faster counts at least W - 1 and the slower at most W + 1. The one count of slack
    // is the window's own quantisation, so an end band just short of the target is still
    // tried, and a band that can't reach it ends in failed acquisitions instead.

    logic             fast;
    logic [3:0]       fast_band;
    logic [3:0]       slow_band;
    logic [WIDTH-1:0] fast_count;
    logic [WIDTH-1:0] slow_count;
    logic             brackets;
    logic [3:0]       nearer_band;

    assign fast = (count >= TARGET);

    function automatic logic [WIDTH-1:0] distance(input logic [WIDTH-1:0] value);
        return (value >= TARGET) ? value - TARGET : TARGET - value;
    endfunction

    always_comb begin
        if (trial < last_band) begin
            fast_band  = trial;
            fast_count = count;
            slow_band  = last_band;
            slow_count = last_count;
        end else begin
            fast_band  = last_band;
            fast_count = last_count;
            slow_band  = trial;
            slow_count = count;
        end
        brackets    = (fast_count >= LOWEST) && (slow_count <= HIGHEST);
        nearer_band = (distance(fast_count) <= distance(slow_count)) ? fast_band : slow_band;
    end

    // --------------------------------------------------------------------------------------
    // Power-good filter
    // --------------------------------------------------------------------------------------
    // vreg_ok counts as good only after VREG_OK_CYCLES high cycles in a row, so a single
    // pulse from a comparator that chatters as vreg rises never starts the search.

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            vreg_run <= '0;
        else if (!vreg_ok)
            vreg_run <= '0;
        else if (vreg_run != GOOD_WIDTH'(VREG_OK_CYCLES))
            vreg_run <= vreg_run + 1'b1;
    end

    assign vreg_good = (vreg_run == GOOD_WIDTH'(VREG_OK_CYCLES));

    // --------------------------------------------------------------------------------------
    // Lock test
    // --------------------------------------------------------------------------------------
    // A window is clean when it counts exactly W and the detector's wide flag stayed low all
    // through it. A ring running free within 1/(K W) of N fref passes the count, but its
    // phase drifts through the 0.2 ns threshold long before K windows have passed.

    assign window_clean = (count == TARGET) && !wide_seen && !wide;

    // --------------------------------------------------------------------------------------
    // Band code
    // --------------------------------------------------------------------------------------
    // L is loaded on the falling edge, half a cycle after ring_en falls and half a cycle
    // before it rises, so the ring is never switched while it runs.

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            l <= 4'd0;
        else if (!ring_en)
            l <= trial;
    end

    // --------------------------------------------------------------------------------------
    // Sequence
    // --------------------------------------------------------------------------------------

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= OFF;
            step           <= BISECT;
            wait_count     <= '0;
            trial          <= 4'd0;
            bit_index      <= 2'd3;
            last_band      <= 4'd0;
            last_count     <= '0;
            windows        <= '0;
            clean          <= '0;
            failures       <= '0;
            held           <= '0;
            wide_seen      <= 1'b0;
            powered        <= 1'b0;
            measure        <= 1'b0;
            bias_en        <= 1'b0;
            ldo_en         <= 1'b0;
            ring_en        <= 1'b0;
            n              <= 4'd12;
            m              <= 2'd0;
            cp_en          <= 1'b0;
            preset         <= 1'b1;
            out_en         <= 1'b0;
            lock           <= 1'b0;
            cal_fail       <= 1'b0;
            band           <= 4'd0;
            reg_ready      <= 1'b0;
            reg_fail       <= 1'b0;
            lock_late      <= 1'b0;
            ref_lost       <= 1'b0;
            vreg_lost      <= 1'b0;
            lock_timer     <= '0;
            timed_restart  <= 1'b0;
            stop_seen_last <= 1'b0;
        end else begin
            stop_seen_last <= ref_stop_seen;

            // time since regulator ready or the last restart request, held at the budget
            if (lock_timer != TIMER_WIDTH'(LOCK_BUDGET))
                lock_timer <= lock_timer + 1'b1;

            // output divider select, moved only behind a closed gate
            if (!out_en)
                m <= divide;

            case (state)

                // regulator start-up
                OFF: begin
                    bias_en    <= 1'b1;
                    ldo_en     <= 1'b1;
                    preset     <= 1'b1;
                    wait_count <= '0;
                    state      <= REGULATOR;
                end

                // counted minimum before vreg_ok is looked at
                REGULATOR: begin
                    wait_count <= wait_count + 1'b1;
                    if (wait_count == WAIT_WIDTH'(REGULATOR_WAIT - 1))
                        state <= START;
                end

                // Search entry, once vreg_ok has held. The timeout runs at power-up alone, so
                // a brown-out of any length ends in a new search and never in FAIL.
                START: begin
                    preset  <= 1'b1;
                    cp_en   <= 1'b0;
                    ring_en <= 1'b0;
                    if (!vreg_good) begin
                        if (!powered) begin
                            wait_count <= wait_count + 1'b1;
                            if (wait_count == WAIT_WIDTH'(REGULATOR_END - 1)) begin
                                reg_fail <= 1'b1;
                                state    <= FAIL;
                            end
                        end
                    end else begin
                        if (timed_restart || !powered)
                            lock_timer <= '0;
                        timed_restart <= 1'b0;
                        reg_ready     <= 1'b1;
                        powered       <= 1'b1;
                        n             <= ratio;
                        cal_fail      <= 1'b0;
                        if (override) begin
                            step  <= SELECT;
                            trial <= override_band;
                        end else begin
                            step      <= BISECT;
                            trial     <= 4'b1000;
                            bit_index <= 2'd3;
                        end
                        state <= STOP;
                    end
                end

                // one reference cycle with the ring stopped before every trial
                STOP: begin
                    ring_en <= 1'b1;
                    if (step == SELECT) begin
                        band      <= trial;
                        preset    <= 1'b0;
                        cp_en     <= 1'b1;
                        measure   <= 1'b1;
                        windows   <= '0;
                        clean     <= '0;
                        wide_seen <= 1'b0;
                        state     <= ACQUIRE;
                    end else begin
                        measure <= 1'b1;
                        state   <= COUNT;
                    end
                end

                // one window at the preset
                COUNT: begin
                    if (done) begin
                        measure    <= 1'b0;
                        ring_en    <= 1'b0;
                        last_band  <= trial;
                        last_count <= count;
                        state      <= STOP;

                        if (step == BISECT) begin
                            if (bit_index != 2'd0) begin
                                trial[bit_index]        <= fast;
                                trial[bit_index - 2'd1] <= 1'b1;
                                bit_index               <= bit_index - 2'd1;
                            end else if (fast && trial == 4'd15) begin
                                // slowest band reached, nothing slower to compare
                                if (count <= HIGHEST) begin
                                    step <= SELECT;
                                end else begin
                                    ring_en  <= 1'b0;
                                    cal_fail <= 1'b1;
                                    state    <= FAIL;
                                end
                            end else begin
                                step  <= NEIGHBOUR;
                                trial <= fast ? trial + 4'd1 : trial - 4'd1;
                            end
                        end else begin
                            step <= SELECT;
                            if (brackets) begin
                                trial <= nearer_band;
                            end else begin
                                cal_fail <= 1'b1;
                                state    <= FAIL;
                            end
                        end
                    end
                end

                // K clean windows in a row, within a bounded number of windows
                ACQUIRE: begin
                    if (wide)
                        wide_seen <= 1'b1;
                    if (done) begin
                        wide_seen <= 1'b0;
                        windows   <= windows + 1'b1;
                        if (window_clean && clean == 4'(LOCK_WINDOWS - 1)) begin
                            lock  <= 1'b1;
                            held  <= '0;
                            state <= LOCKED;
                            if (lock_timer == TIMER_WIDTH'(LOCK_BUDGET))
                                lock_late <= 1'b1;
                        end else begin
                            clean <= window_clean ? clean + 1'b1 : '0;
                            if (windows == 8'(ACQUIRE_LIMIT - 1)) begin
                                failures   <= failures + 1'b1;
                                wait_count <= '0;
                                if (failures == 2'(ATTEMPTS - 1)) begin
                                    cal_fail <= 1'b1;
                                    state    <= FAIL;
                                end else begin
                                    state <= RESTART;
                                end
                            end
                        end
                    end
                end

                // Any window that is not clean is a loss of lock. Within the first LOCK_HOLD
                // windows it counts as a failed acquisition, and the failure count clears
                // only once lock has held that long.
                LOCKED: begin
                    if (wide)
                        wide_seen <= 1'b1;
                    if (done)
                        wide_seen <= 1'b0;
                    if (done && !window_clean) begin
                        lock       <= 1'b0;
                        out_en     <= 1'b0;
                        wait_count <= '0;
                        state      <= RESTART;
                        if (held == HOLD_WIDTH'(LOCK_HOLD)) begin
                            timed_restart <= 1'b1;
                        end else begin
                            failures <= failures + 1'b1;
                            if (failures == 2'(ATTEMPTS - 1)) begin
                                cal_fail <= 1'b1;
                                state    <= FAIL;
                            end
                        end
                    end else begin
                        if (done && held != HOLD_WIDTH'(LOCK_HOLD)) begin
                            held <= held + 1'b1;
                            if (held == HOLD_WIDTH'(LOCK_HOLD - 1))
                                failures <= '0;
                        end
                        if (out_en && m != divide)
                            out_en <= 1'b0;
                        else if (!out_en && m == divide)
                            out_en <= 1'b1;
                    end
                end

                // preset C1 again and let it charge before the next search
                RESTART: begin
                    measure    <= 1'b0;
                    cp_en      <= 1'b0;
                    preset     <= 1'b1;
                    lock       <= 1'b0;
                    out_en     <= 1'b0;
                    wait_count <= wait_count + 1'b1;
                    if (wait_count == WAIT_WIDTH'(PRESET_WAIT - 1))
                        state <= START;
                end

                // calibration failed, output held off until a new ratio or band is written
                FAIL: begin
                    measure <= 1'b0;
                    ring_en <= 1'b0;
                    cp_en   <= 1'b0;
                    preset  <= 1'b1;
                    lock    <= 1'b0;
                    out_en  <= 1'b0;
                end

                default: state <= OFF;
            endcase

            // A stopped ref is acted on once, as its flag rises. The flag stays up until fb runs
            // again, which after a failed search is only once a new search has started.
            if (ref_stop_seen && !stop_seen_last) begin
                ref_lost <= 1'b1;
                if (reg_ready && state != FAIL) begin
                    measure       <= 1'b0;
                    cp_en         <= 1'b0;
                    preset        <= 1'b1;
                    lock          <= 1'b0;
                    out_en        <= 1'b0;
                    failures      <= '0;
                    wait_count    <= '0;
                    timed_restart <= 1'b1;
                    state         <= RESTART;
                end
            end

            // ratio or band override written after start-up
            if (restart && reg_ready) begin
                measure       <= 1'b0;
                cp_en         <= 1'b0;
                preset        <= 1'b1;
                lock          <= 1'b0;
                out_en        <= 1'b0;
                cal_fail      <= 1'b0;
                lock_late     <= 1'b0;
                ref_lost      <= 1'b0;
                vreg_lost     <= 1'b0;
                failures      <= '0;
                wait_count    <= '0;
                timed_restart <= 1'b1;
                state         <= RESTART;
            end

            // Loss of vreg_ok after regulator ready, in any state. The ring stops with C1
            // preset, and START waits for vreg_ok to hold again without a timeout.
            if (reg_ready && !vreg_ok) begin
                measure       <= 1'b0;
                ring_en       <= 1'b0;
                cp_en         <= 1'b0;
                preset        <= 1'b1;
                lock          <= 1'b0;
                out_en        <= 1'b0;
                cal_fail      <= 1'b0;
                reg_ready     <= 1'b0;
                vreg_lost     <= 1'b1;
                failures      <= '0;
                wait_count    <= '0;
                timed_restart <= 1'b1;
                state         <= RESTART;
            end
        end
    end

endmodule
