//------------------------------------------------------------------------------
// power_stimulus.sv
// Full-scale counting of the routed logic for power
//------------------------------------------------------------------------------

// Activity simulated: lo held asserted for 1200 clocks, then after an idle
// gap of 8 clocks hi held asserted for 800 clocks, so the sequencer restarts
// at once and counts at its limit of one count every four clocks in both
// directions. LATCH is pulsed for 3 clocks every 64 clocks. Inputs change
// 3.3 ns after a rising edge, as from asynchronous sources. The dump covers
// the counting alone, from the first assertion of lo to the last clock of hi.
//
// Each LATCHED flag is checked against a tally of steer pulses, and the count
// rate against full scale, so a netlist that does not count fails the run
// rather than giving a low power.
`timescale 1ns / 1ps

module power_stimulus;

    localparam real PERIOD       = 10.0;
    localparam real INPUT_OFFSET = 3.3;
    localparam int  UP_CLOCKS    = 1200;
    localparam int  GAP_CLOCKS   = 8;
    localparam int  DOWN_CLOCKS  = 800;
    localparam int  LATCH_EVERY  = 64;
    localparam int  LATCH_CLOCKS = 3;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        reset_a = 1'b0;
    logic        latch = 1'b0;
    logic        hi = 1'b0;
    logic        lo = 1'b0;
    logic        pulse_n, steer, reset_int_n, latched, ovr;
    logic [23:0] count;

    channel_logic channel (
        .clk         (clk),
        .rst_n       (rst_n),
        .reset_a     (reset_a),
        .latch       (latch),
        .hi          (hi),
        .lo          (lo),
        .pulse_n     (pulse_n),
        .steer       (steer),
        .reset_int_n (reset_int_n),
        .latched     (latched),
        .count       (count),
        .ovr         (ovr)
    );

    always #(PERIOD / 2) clk = !clk;

    // Tally of counts, one steer pulse each
    int direction = 0;
    int tally = 0;
    int steps = 0;
    int readings = 0;

    always @(posedge steer) begin
        tally += direction;
        steps += 1;
    end

    // Latched count against the tally
    always @(posedge latched) begin
        #1;
        if ($signed(count) != tally)
            $fatal(1, "count %0d latched where %0d counts were made", $signed(count), tally);
        readings += 1;
    end

    // LATCH pulses
    task automatic latch_pulses(input int clocks);
        for (int clock = 0; clock < clocks; clock++) begin
            latch = (clock % LATCH_EVERY) < LATCH_CLOCKS;
            @(posedge clk) #(INPUT_OFFSET);
        end
        latch = 1'b0;
    endtask

    string vcd_path;

    initial begin
        if (!$value$plusargs("vcd=%s", vcd_path))
            vcd_path = "activity.vcd";

        // Reset and release
        repeat (4) @(posedge clk);
        #(INPUT_OFFSET) rst_n = 1'b1;
        repeat (8) @(posedge clk);
        #(INPUT_OFFSET);

        // Counting up
        $dumpfile(vcd_path);
        $dumpvars(0, channel);
        lo = 1'b1;
        direction = 1;
        latch_pulses(UP_CLOCKS);

        // Reversal
        lo = 1'b0;
        repeat (GAP_CLOCKS) @(posedge clk);
        #(INPUT_OFFSET);

        // Counting down
        hi = 1'b1;
        direction = -1;
        latch_pulses(DOWN_CLOCKS);

        // Rate and readings
        if (steps < (UP_CLOCKS + DOWN_CLOCKS) / 4 - 4)
            $fatal(1, "%0d counts in %0d clocks, below full scale", steps, UP_CLOCKS + DOWN_CLOCKS);
        if (readings < (UP_CLOCKS + DOWN_CLOCKS) / LATCH_EVERY - 1)
            $fatal(1, "%0d latched readings, too few", readings);
        $display("activity: %0d counts, %0d latched readings checked", steps, readings);
        $finish;
    end

endmodule
