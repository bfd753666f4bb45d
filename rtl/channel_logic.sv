//------------------------------------------------------------------------------
// channel_logic.sv
// Synchronizer, sequencer, up/down counter, latch and over-range flag
//------------------------------------------------------------------------------

// Every register and output is low in the idle, reset state (pulse at VTAP,
// steering on VREF, integrator reset closed). d_cosim drives low outputs
// before its first evaluation, and Verilator starts registers at zero
// without an edge on rst_n, so both agree with the reset state.
module channel_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        reset_a,
    input  logic        latch,
    input  logic        hi,
    input  logic        lo,
    output logic        pulse_n,
    output logic        steer,
    output logic        reset_int_n,
    output logic        latched,
    output logic [23:0] count,
    output logic        ovr
);

    // Comparator synchronizer, first stage on the falling edge
    logic hi_fall, lo_fall, hi_sync, lo_sync;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hi_fall <= 1'b0;
            lo_fall <= 1'b0;
        end else begin
            hi_fall <= hi;
            lo_fall <= lo;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hi_sync <= 1'b0;
            lo_sync <= 1'b0;
        end else begin
            hi_sync <= hi_fall;
            lo_sync <= lo_fall;
        end
    end

    // Bench controls
    logic [1:0] release_meta, latch_meta;
    logic       latch_last, latch_request;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            release_meta <= 2'b00;
            latch_meta   <= 2'b00;
            latch_last   <= 1'b0;
        end else begin
            release_meta <= {release_meta[0], !reset_a};
            latch_meta   <= {latch_meta[0], latch};
            latch_last   <= latch_meta[1];
        end
    end

    logic reset_int;

    assign reset_int_n = release_meta[1];
    assign reset_int   = !reset_int_n;

    // Count sequencer
    // A count takes four clocks: decision at phase 0, charge edge at phase 1,
    // discard edge of a +1 count at phase 3.
    logic       busy, up;
    logic [1:0] phase;
    logic       start_up, start_down;

    assign start_up   = !busy && !reset_int && lo_sync && !hi_sync;
    assign start_down = !busy && !reset_int && hi_sync && !lo_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy    <= 1'b0;
            up      <= 1'b0;
            phase   <= 2'd0;
            pulse_n <= 1'b0;
        end else if (start_up || start_down) begin
            busy    <= 1'b1;
            up      <= start_up;
            phase   <= 2'd1;
            pulse_n <= start_down;
        end else if (busy) begin
            phase <= phase + 2'd1;
            case (phase)
                2'd1: pulse_n <= up;
                2'd3: begin
                    pulse_n <= 1'b0;
                    busy    <= 1'b0;
                end
                default: ;
            endcase
        end
    end

    // Steering register, falling edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            steer <= 1'b0;
        else
            steer <= busy && (phase == 2'd1 || phase == 2'd2);
    end

    // Counter, stepped on the charge edge
    // Write the step as toggles of a prefix AND, not as an adder: the adder
    // mapped to a ripple of half adders that missed an 8 ns clock by 1.1 ns
    // at the slow corner (flow bench, routed). A bit toggles where every bit
    // below it is 1 counting up, 0 counting down.
    logic [23:0] counter, carry_level, toggle;
    logic        charge_edge;

    assign charge_edge = busy && phase == 2'd1;
    assign carry_level = up ? counter : ~counter;

    always_comb
        for (int position = 0; position < 24; position++)
            toggle[position] = &(carry_level | ~((24'd1 << position) - 24'd1));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            counter <= 24'd0;
        else if (charge_edge)
            counter <= counter ^ toggle;
    end

    // Over-range: a run of back-to-back counts of one polarity
    // run holds the starts of the present run, 1 to 15, and saturates; an
    // idle clock or the integrator reset ends the run.
    localparam int RUN_LIMIT = 16;

    logic [3:0] run;
    logic       run_continues, over_range;

    assign run_continues = run != 4'd0 && up == start_up;
    assign over_range    = (start_up || start_down) && run_continues && run == 4'(RUN_LIMIT - 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            run <= 4'd0;
        else if (reset_int)
            run <= 4'd0;
        else if (start_up || start_down)
            run <= !run_continues ? 4'd1 : (run == 4'(RUN_LIMIT - 1) ? run : run + 4'd1);
        else if (!busy)
            run <= 4'd0;
    end

    // Latch at phase 3 or while idle, so the residual pairs with the count
    logic load_count;

    assign load_count = latch_request && (!busy || phase == 2'd3);

    // A count started at the loading edge steps the counter after it, so
    // its over-range belongs to the next window.
    logic over_range_pending;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            latch_request      <= 1'b0;
            count              <= 24'd0;
            latched            <= 1'b0;
            ovr                <= 1'b0;
            over_range_pending <= 1'b0;
        end else begin
            if (load_count) begin
                count <= counter;
                ovr   <= over_range_pending;
            end
            latched            <= load_count;
            latch_request      <= (latch_request && !load_count) || (latch_meta[1] && !latch_last);
            over_range_pending <= (over_range_pending && !load_count) || over_range;
        end
    end

endmodule
