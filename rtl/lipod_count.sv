// ----------------------------------------------------------------------------
// lipod_count.sv : beat counter in the reference clock domain
// ----------------------------------------------------------------------------

module lipod_count #(
    parameter int WIDTH   = 8,
    parameter int BLANK   = 8,
    parameter int SHORT   = 3
) (
    input  logic             clk_ref,
    input  logic             rst_n,
    input  logic             meas,
    input  logic             beat_edge,
    input  logic             beat,
    output logic [WIDTH-1:0] n,
    output logic             done,
    output logic             ovf
);

    localparam int LOW  = WIDTH / 2;
    localparam int HIGH = WIDTH - LOW;

    // ------------------------------------------------------------------------
    // Run reset
    // ------------------------------------------------------------------------
    // meas low stops the ring, so the run domain is reset asynchronously and
    // released on the reference clock.

    logic run_n;
    logic [1:0] release_sync;
    logic running;

    assign run_n = rst_n & meas;

    always_ff @(posedge clk_ref or negedge run_n) begin
        if (!run_n) release_sync <= '0;
        else        release_sync <= {release_sync[0], 1'b1};
    end

    assign running = release_sync[1];

    // ------------------------------------------------------------------------
    // Beat synchroniser
    // ------------------------------------------------------------------------
    // The detector moves its outputs just after a rising reference edge, so
    // the first stage samples on the falling edge, half a period away.

    // The falling-edge stage is reset by run_n alone, so no half-period
    // path runs from running to its reset pins. The second stage is held
    // until running rises, so the first sample that it takes is still the
    // one from the falling edge after that.

    logic edge_half, beat_half;
    logic edge_sync, beat_sync;
    logic edge_last, beat_last;

    always_ff @(negedge clk_ref or negedge run_n) begin
        if (!run_n) begin
            edge_half <= 1'b0;
            beat_half <= 1'b0;
        end else begin
            edge_half <= beat_edge;
            beat_half <= beat;
        end
    end

    always_ff @(posedge clk_ref or negedge running) begin
        if (!running) begin
            edge_sync <= 1'b0;
            beat_sync <= 1'b0;
            edge_last <= 1'b0;
            beat_last <= 1'b0;
        end else begin
            edge_sync <= edge_half;
            beat_sync <= beat_half;
            edge_last <= edge_sync;
            beat_last <= beat_sync;
        end
    end

    logic rise, fall;
    assign rise = edge_sync & ~edge_last;
    assign fall = beat_last & ~beat_sync;

    // ------------------------------------------------------------------------
    // Edge blanking
    // ------------------------------------------------------------------------
    // Every rise or fall of the beat opens a short window that covers its
    // own bounce, and an edge inside it only restarts that window. A bounce
    // on a fall makes the detector give an edge pulse, so such a rise is
    // never taken as a beat. An edge outside the short window is a true
    // edge. A true rise restarts the full window as well, and is accepted
    // once the full window has passed since the last true rise. Start-up
    // counts as inside both windows.

    // Each window is a row of quiet cycles that fills with ones, so that it
    // is open on one register bit. A full row only changes on an edge, so
    // the rows are clocked only while one fills or an edge arrives.

    logic [SHORT-1:0] edge_quiet;
    logic [BLANK-1:0] rise_quiet;
    logic             edge_open, rise_open;
    logic             true_rise, true_fall, accept;
    logic             clk_windows;

    assign edge_open = edge_quiet[SHORT-1];
    assign rise_open = rise_quiet[BLANK-1];
    assign true_rise = rise & ~fall & edge_open;
    assign true_fall = fall & ~rise & edge_open;
    assign accept    = true_rise & rise_open;

    OPENROAD_CLKGATE windows_gate (
        .CK  (clk_ref),
        .E   (rise | fall | ~edge_open | ~rise_open),
        .GCK (clk_windows)
    );

    always_ff @(posedge clk_windows or negedge running) begin
        if (!running) begin
            edge_quiet <= '0;
            rise_quiet <= '0;
        end else begin
            edge_quiet <= (rise || fall) ? '0 : {edge_quiet[SHORT-2:0], 1'b1};
            rise_quiet <= true_rise      ? '0 : {rise_quiet[BLANK-2:0], 1'b1};
        end
    end

    // ------------------------------------------------------------------------
    // Events
    // ------------------------------------------------------------------------
    // Accepted rises and true falls are registered, so the counter and its
    // state act one cycle after the windows, which moves no count. The first
    // accepted rise is registered as a restart of its own, so that it fans
    // out to the whole counter straight from a flip-flop.

    typedef enum logic [1:0] {WAIT_FIRST = 2'b00, COUNTING = 2'b01, LATCHED = 2'b10} state_t;

    state_t state;
    logic   waiting, counting, latched;
    logic   accepted, restart, fell_now;
    logic   full;

    assign waiting  = (state == WAIT_FIRST);
    assign counting = state[0];
    assign latched  = state[1];

    // Every event clears a window, so the windows' clock runs in the cycle
    // after one and clears the event again.

    always_ff @(posedge clk_windows or negedge running) begin
        if (!running) begin
            accepted <= 1'b0;
            restart  <= 1'b0;
            fell_now <= 1'b0;
        end else begin
            accepted <= accept;
            restart  <= accept & waiting & ~full;
            fell_now <= true_fall;
        end
    end

    // ------------------------------------------------------------------------
    // Counter
    // ------------------------------------------------------------------------
    // The count never holds. It restarts from zero on the first accepted
    // rise and is read a cycle after the closing one, when it has reached
    // the number of cycles between the two. It resets to zero, because a
    // set flip-flop's clock-to-output delay does not fit the slow Liberty.

    // Each half's flags are registered a cycle ahead, so that no path
    // compares the whole count. full marks 254 while counting, so a beat of
    // 255 cycles ends in overflow. While waiting it marks the count's return
    // to zero after 256 cycles. A rise reaches the counter a cycle after the
    // windows, so a first rise accepted 255 or more cycles after start-up
    // ends in overflow.

    localparam logic [LOW-1:0]  LOW_ONES  = '1;
    localparam logic [HIGH-1:0] HIGH_ONES = '1;

    logic [LOW-1:0]   count_low;
    logic [HIGH-1:0]  count_high;
    logic [WIDTH-1:0] count;
    logic             carry, low_before_full, high_ones;

    assign count = {count_high, count_low};

    always_ff @(posedge clk_ref or negedge running) begin
        if (!running) begin
            count_low       <= '0;
            count_high      <= '0;
            carry           <= 1'b0;
            low_before_full <= 1'b0;
            high_ones       <= 1'b0;
            full            <= 1'b0;
        end else begin
            count_low       <= restart ? '0 : count_low + 1'b1;
            count_high      <= restart ? '0 : count_high + carry;
            carry           <= ~restart & (count_low == LOW_ONES - LOW'(1));
            low_before_full <= ~restart & (count_low == LOW_ONES - LOW'(3));
            high_ones       <= ~restart & (carry ? count_high == HIGH_ONES - HIGH'(1)
                                                 : count_high == HIGH_ONES);
            full            <= ~restart & high_ones
                               & ((waiting & carry) | (counting & low_before_full));
        end
    end

    // ------------------------------------------------------------------------
    // Measurement state
    // ------------------------------------------------------------------------
    // Two true falls between the accepted rises mean a beat too fast to
    // count, or a true rise lost in a bounce. The terminal count wins over
    // a rise in the same cycle.

    logic fell, too_fast, close, overflow;

    assign too_fast = counting & fell & fell_now;
    assign overflow = too_fast | full;
    assign close    = ~latched & (full | (counting & (accepted | too_fast)));

    always_ff @(posedge clk_ref or negedge running) begin
        if (!running) begin
            state <= WAIT_FIRST;
            fell  <= 1'b0;
        end else begin
            if (close)        state <= LATCHED;
            else if (restart) state <= COUNTING;

            if (restart)                   fell <= 1'b0;
            else if (counting & fell_now)  fell <= 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // Result
    // ------------------------------------------------------------------------
    // n is loaded a cycle after the closing event, from the count of that
    // cycle. It survives the end of a measurement and is cleared by rst_n
    // alone. The result registers are clocked only in the cycle that loads
    // them.

    logic finish, finish_overflow;
    logic clk_result;

    OPENROAD_CLKGATE result_gate (
        .CK  (clk_ref),
        .E   (finish),
        .GCK (clk_result)
    );

    always_ff @(posedge clk_ref or negedge running) begin
        if (!running) begin
            finish          <= 1'b0;
            finish_overflow <= 1'b0;
        end else begin
            finish          <= close;
            finish_overflow <= overflow;
        end
    end

    always_ff @(posedge clk_result or negedge rst_n) begin
        if (!rst_n)      n <= '0;
        else if (finish) n <= count | {WIDTH{finish_overflow}};
    end

    always_ff @(posedge clk_result or negedge run_n) begin
        if (!run_n) begin
            done <= 1'b0;
            ovf  <= 1'b0;
        end else if (finish) begin
            done <= 1'b1;
            ovf  <= finish_overflow;
        end
    end

endmodule
