//------------------------------------------------------------------------------
// model_bench.sv
// Counting windows of the channel model
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

// Reads the block figures and a list of windows, runs each window after a
// reset, and prints the two latched readings that bound it.
//   +figures=FILE  lines "name value", vtap as "vtap CODE value"
//   +windows=FILE  lines "gain offset current_A settle_ns window_ns"
module model_bench;
    import channel_model_figures::*;

    localparam real PERIOD_NS = 10.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        reset_a = 1'b1;
    logic        latch = 1'b0;
    real         i_in = 0.0;
    logic [5:0]  gain_code = 6'd29;
    logic [4:0]  offset_code = 5'd16;
    figures_t    figures;
    logic        latched, ovr;
    logic [23:0] count;
    real         va, vsum;
    logic        pulse_n, steer, reset_int_n, hi, lo;

    channel_model model (.*);

    always #(PERIOD_NS / 2) clk = ~clk;

    // Block figures
    task automatic read_figures(input string path);
        int    file, code, found;
        string name;
        real   value;
        int    seen;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "no figures file %s", path);
        seen = 0;
        while (!$feof(file)) begin
            found = $fscanf(file, "%s", name);
            if (found != 1) break;
            if (name == "vtap") begin
                found = $fscanf(file, "%d %f", code, value);
                if (found != 2 || code < 0 || code > 63) $fatal(1, "bad vtap line in %s", path);
                figures.vtap[code] = value;
                seen += 1;
                continue;
            end
            found = $fscanf(file, "%f", value);
            if (found != 1) $fatal(1, "no value for %s in %s", name, path);
            if (!set_figure(figures, name, value)) $fatal(1, "unknown figure %s in %s", name, path);
            seen += 1;
        end
        $fclose(file);
        if (seen != 64 + 22) $fatal(1, "%0d figures in %s, expected %0d", seen, path, 64 + 22);
    endtask

    // One latched reading: the count and VA at the clock edge that loaded it
    real reading_time, reading_va;
    int  reading_count;

    task automatic take_reading();
        real edge_time, edge_va;
        @(posedge clk);
        latch = 1'b1;
        repeat (2) @(posedge clk);
        latch = 1'b0;
        forever begin
            @(posedge clk);
            edge_time = $realtime;
            // Bring the integrator to this edge first: the model's own clock
            // process may run after this one, and VA dates from the last event.
            model.advance();
            edge_va = va;
            #1;
            if (latched) break;
        end
        reading_time = edge_time;
        reading_va = edge_va;
        reading_count = int'(signed'(count));
    endtask

    // Windows
    initial begin
        string figures_path, windows_path;
        int    file, found, index, gain, offset;
        real   current, settle_ns, window_ns;
        real   first_time, first_va;
        int    first_count;

        if (!$value$plusargs("figures=%s", figures_path)) $fatal(1, "no +figures");
        if (!$value$plusargs("windows=%s", windows_path)) $fatal(1, "no +windows");
        read_figures(figures_path);
        file = $fopen(windows_path, "r");
        if (file == 0) $fatal(1, "no windows file %s", windows_path);

        index = 0;
        while (!$feof(file)) begin
            found = $fscanf(file, "%d %d %f %f %f", gain, offset, current, settle_ns, window_ns);
            if (found <= 0) break;
            if (found != 5) $fatal(1, "window line %0d is short", index);

            // Reset, codes, release
            rst_n = 1'b0;
            reset_a = 1'b1;
            i_in = 0.0;
            gain_code = 6'(gain);
            offset_code = 5'(offset);
            repeat (4) @(posedge clk);
            rst_n = 1'b1;
            repeat (4) @(posedge clk);
            reset_a = 1'b0;
            i_in = current;

            // Settle, then the window between two readings
            #(settle_ns);
            take_reading();
            first_time = reading_time;
            first_va = reading_va;
            first_count = reading_count;
            #(window_ns);
            take_reading();
            $display("window %0d %0d %0d %.9e %.6f %0d %.12e %.6f %0d %.12e",
                     index, gain, offset, current, first_time, first_count, first_va,
                     reading_time, reading_count, reading_va);
            index += 1;
        end
        $fclose(file);
        $finish;
    end

endmodule
