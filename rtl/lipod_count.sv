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

    localparam logic [WIDTH-1:0] FULL = '1;

    // ------------------------------------------------------------------------
    // Run reset
    // ------------------------------------------------------------------------
    // meas low stops the ring, so the run domain is reset asynchronously and
    // released on the reference clock.

    logic run_n;
    logic [1:0] release_sync;

    always_ff @(posedge clk_ref or negedge run_n) begin
        if (!run_n) release_sync <= '0;
        else        release_sync <= {release_sync[0], 1'b1};
    end

    logic running;
    assign run_n   = rst_n & meas;
    assign running = release_sync[1];

    // ------------------------------------------------------------------------
    // Beat synchroniser
    // ------------------------------------------------------------------------
    // The detector moves its outputs just after a rising reference edge, so
    // the first stage samples on the falling edge, half a period away.

    logic edge_half, beat_half;
    logic edge_sync, beat_sync;
    logic edge_last, beat_last;

    always_ff @(negedge clk_ref or negedge running) begin
        if (!running) begin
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

    localparam int QUIET_BITS = $clog2(BLANK + 1);

    logic [QUIET_BITS-1:0] since_rise;
    logic [QUIET_BITS-1:0] since_edge;
    logic                  edge_open, rise_open;
    logic                  true_rise, true_fall, accept;

    assign edge_open = (since_edge == QUIET_BITS'(SHORT));
    assign rise_open = (since_rise == QUIET_BITS'(BLANK));
    assign true_rise = rise & ~fall & edge_open;
    assign true_fall = fall & ~rise & edge_open;
    assign accept    = true_rise & rise_open;

    always_ff @(posedge clk_ref or negedge running) begin
        if (!running) begin
            since_rise <= '0;
            since_edge <= '0;
        end else begin
            if (true_rise)       since_rise <= '0;
            else if (!rise_open) since_rise <= since_rise + 1'b1;

            if (rise || fall)    since_edge <= '0;
            else if (!edge_open) since_edge <= since_edge + 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // Counter and latch
    // ------------------------------------------------------------------------

    typedef enum logic [1:0] {WAIT_FIRST, COUNTING, LATCHED} state_t;

    state_t           state;
    logic [WIDTH-1:0] count;
    logic             fell;
    logic             too_fast;

    // Two true falls between the accepted rises mean a beat too fast to
    // count, or a true rise lost in a bounce.
    assign too_fast = (state == COUNTING) & fell & true_fall;

    always_ff @(posedge clk_ref or negedge running) begin
        if (!running) begin
            state <= WAIT_FIRST;
            count <= '0;
            fell  <= 1'b0;
        end else begin
            case (state)
                WAIT_FIRST: begin
                    if (accept) begin
                        state <= COUNTING;
                        count <= WIDTH'(1);
                        fell  <= 1'b0;
                    end else if (count == FULL) begin
                        state <= LATCHED;
                    end else begin
                        count <= count + 1'b1;
                    end
                end
                COUNTING: begin
                    if (true_fall) fell <= 1'b1;
                    if (accept || too_fast || count == FULL) state <= LATCHED;
                    else                                     count <= count + 1'b1;
                end
                default: ;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Result
    // ------------------------------------------------------------------------
    // n survives the end of a measurement and is cleared by rst_n alone.

    logic finish, overflow;
    assign overflow = too_fast | (count == FULL);
    assign finish   = running & (state != LATCHED)
                    & ((state == COUNTING & accept) | overflow);

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)      n <= '0;
        else if (finish) n <= overflow ? FULL : count;
    end

    always_ff @(posedge clk_ref or negedge run_n) begin
        if (!run_n) begin
            done <= 1'b0;
            ovf  <= 1'b0;
        end else if (finish) begin
            done <= 1'b1;
            ovf  <= overflow;
        end
    end

endmodule
