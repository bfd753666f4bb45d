//------------------------------------------------------------------------------
// logic_reset.sv
// Unknown outputs of the logic after reset
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

// unknown_outputs counts output bits, of 29 (pulse_n, steer, reset_int_n,
// latched, ovr, count[23:0]), found X or Z at any clock edge after RST_N falls.
module logic_reset;

    localparam real PERIOD_NS      = 10.0;
    localparam real SAMPLE_NS      = 0.1;
    localparam int  RESET_CLOCKS   = 4;
    localparam int  RUNNING_CLOCKS = 400;
    localparam int  RUN_CLOCKS     = 120;

    // Pins as power-up leaves them
    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic        reset_a = 1'b1;
    logic        latch = 1'bx;
    logic        hi = 1'bx;
    logic        lo = 1'bx;
    logic        pulse_n, steer, reset_int_n, latched, ovr;
    logic [23:0] count;

    channel_logic dut (.*);

    always #(PERIOD_NS / 2) clk = ~clk;

    // Every output bit at every clock edge
    logic [28:0] outputs;
    logic [28:0] unknown_bits = '0;
    bit          checking = 1'b0;
    int          edges_checked = 0;

    assign outputs = {pulse_n, steer, reset_int_n, latched, ovr, count};

    always @(clk) begin
        #(SAMPLE_NS);
        if (checking) begin
            for (int index = 0; index < 29; index++)
                if ($isunknown(outputs[index])) unknown_bits[index] = 1'b1;
            edges_checked += 1;
        end
    end

    function automatic string bit_name(input int index);
        case (index)
            28:      return "pulse_n";
            27:      return "steer";
            26:      return "reset_int_n";
            25:      return "latched";
            24:      return "ovr";
            default: return $sformatf("count[%0d]", index);
        endcase
    endfunction

    // Comparator outputs, one decision after each strobe
    task automatic decide(input logic high, input logic low);
        @(posedge clk);
        #(1.0);
        hi = high;
        lo = low;
    endtask

    initial begin
        int unknown;

        // RST_N with the clock running and the inputs unknown
        #(2.0);
        rst_n = 1'b0;
        #(SAMPLE_NS);
        checking = 1'b1;
        repeat (RESET_CLOCKS) @(posedge clk);
        #(3.0);
        latch = 1'b0;
        @(negedge clk);
        #(1.0);
        rst_n = 1'b1;

        // Comparators still unknown while RESET_A holds the sequencer
        repeat (3) @(posedge clk);
        decide(1'b0, 1'b0);
        repeat (2) @(posedge clk);
        #(2.0);
        reset_a = 1'b0;

        // Counts of both signs, latches and an integrator reset
        for (int clock = 0; clock < RUNNING_CLOCKS; clock++) begin
            case (clock % 40)
                0, 1, 2, 3, 4, 5, 6, 7:  decide(1'b0, 1'b1);
                20, 21, 22, 23, 24, 25:  decide(1'b1, 1'b0);
                30:                      decide(1'b1, 1'b1);
                default:                 decide(1'b0, 1'b0);
            endcase
            if (clock % 40 == 2 || clock % 40 == 23 || clock % 40 == 35) latch = 1'b1;
            if (clock % 40 == 5 || clock % 40 == 26 || clock % 40 == 38) latch = 1'b0;
            if (clock == 200) reset_a = 1'b1;
            if (clock == 215) reset_a = 1'b0;
        end

        // Back-to-back counts long enough to set OVR, with latches
        for (int clock = 0; clock < RUN_CLOCKS; clock++) begin
            decide(1'b0, 1'b1);
            latch = clock % 32 >= 28;
        end
        decide(1'b0, 1'b0);
        latch = 1'b0;

        unknown = 0;
        for (int index = 28; index >= 0; index--)
            if (unknown_bits[index]) begin
                unknown += 1;
                $display("unknown after reset: %s", bit_name(index));
            end
        $display("checked 29 output bits at %0d clock edges from RST_N, final COUNT %h, OVR %b",
                 edges_checked, count, ovr);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
