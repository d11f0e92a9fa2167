// ----------------------------------------------------------------------------
// lipod_count.sv : beat counter in the reference clock domain
// ----------------------------------------------------------------------------

module lipod_count #(
    parameter int WIDTH   = 8,
    parameter int BLANK   = 8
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
    // A rise is taken only after BLANK quiet cycles, and any rise or fall of
    // the beat starts the count again, so bounce at either beat edge is never
    // taken as a new beat. The same window blanks the start-up cycles,
    // because quiet starts at zero. An edge pulse can come out of the
    // detector in the cycle that its beat level falls, so a rise with a fall
    // is refused.

    localparam int QUIET_BITS = $clog2(BLANK + 1);

    logic [QUIET_BITS-1:0] quiet;
    logic                  open_window;
    logic                  accept;

    assign open_window = (quiet == QUIET_BITS'(BLANK));
    assign accept      = rise & ~fall & open_window;

    always_ff @(posedge clk_ref or negedge running) begin
        if (!running)          quiet <= '0;
        else if (rise || fall) quiet <= '0;
        else if (!open_window) quiet <= quiet + 1'b1;
    end

    // ------------------------------------------------------------------------
    // Counter and latch
    // ------------------------------------------------------------------------

    typedef enum logic [1:0] {WAIT_FIRST, COUNTING, LATCHED} state_t;

    state_t           state;
    logic [WIDTH-1:0] count;

    always_ff @(posedge clk_ref or negedge running) begin
        if (!running) begin
            state <= WAIT_FIRST;
            count <= '0;
        end else begin
            case (state)
                WAIT_FIRST: begin
                    if (accept) begin
                        state <= COUNTING;
                        count <= WIDTH'(1);
                    end else if (count == FULL) begin
                        state <= LATCHED;
                    end else begin
                        count <= count + 1'b1;
                    end
                end
                COUNTING: begin
                    if (accept || count == FULL) state <= LATCHED;
                    else                         count <= count + 1'b1;
                end
                default: ;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Result
    // ------------------------------------------------------------------------
    // n survives the end of a measurement and is cleared by rst_n alone.

    logic finish;
    assign finish = running & (state != LATCHED)
                  & ((state == COUNTING & accept) | count == FULL);

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)      n <= '0;
        else if (finish) n <= count;
    end

    always_ff @(posedge clk_ref or negedge run_n) begin
        if (!run_n) begin
            done <= 1'b0;
            ovf  <= 1'b0;
        end else if (finish) begin
            done <= 1'b1;
            ovf  <= (count == FULL);
        end
    end

endmodule
