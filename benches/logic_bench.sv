//------------------------------------------------------------------------------
// logic_bench.sv
// Self-checking bench of the logic around the model
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

// Runs at the nominal figures below, or at a corner's block figures:
//   +figures=FILE     lines "name value", vtap as "vtap CODE value"
//   +gain_code=N      gain code of the corner's trim, 29 otherwise
//   +offset_code=N    offset code of the corner's trim, 16 otherwise
module logic_bench;
    import channel_model_figures::*;

    localparam real PERIOD_NS  = 10.0;
    localparam real SAMPLE_NS  = 0.1;      // after an edge, once its events have run
    localparam real FULL_SCALE = 4.8e-6;
    localparam real OVER_RANGE = 6.0e-6;
    localparam int  GAIN_CODE  = 29;
    localparam int  OFFSET_CODE = 16;

    // A lost or doubled count moves the charge balance by a whole count. The
    // model's own terms (finite gain on the residual, bottom-plate charge)
    // leave at most 0.12 count over the windows here.
    localparam real CHARGE_TOLERANCE = 0.5;

    // Clock limits of the waits
    localparam int CHARGE_WAIT_CLOCKS   = 400;
    localparam int LATCH_WAIT_CLOCKS    = 16;
    localparam int RECOVERY_WAIT_CLOCKS = 2000;
    localparam int OVER_RANGE_COUNTS    = 100;

    // OVR: counts of one polarity back to back, each at the first clock the
    // sequencer allows, four clocks apart
    localparam int OVER_RANGE_RUN = 16;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        reset_a = 1'b1;
    logic        latch = 1'b0;
    real         i_in = 0.0;
    logic [5:0]  gain_code = 6'(GAIN_CODE);
    logic [4:0]  offset_code = 5'(OFFSET_CODE);
    figures_t    figures;
    logic        latched, ovr;
    logic [23:0] count;
    real         va, vsum;
    logic        pulse_n, steer, reset_int_n, hi, lo;

    channel_model model (.*);

    logic [23:0] counter;

    assign counter = model.logic_core.counter;

    always #(PERIOD_NS / 2) clk = ~clk;

    //--------------------------------------------------------------------------
    // Nominal figures of the design
    //--------------------------------------------------------------------------
    function automatic void set_nominal_figures();
        figures.cint         = 2e-12;
        figures.csum         = 10e-12;
        figures.gain         = 2000.0;
        figures.va_low       = 0.15;
        figures.va_high      = 1.65;
        figures.r_reset      = 3e3;
        figures.i_leak       = 0.0;
        figures.vsum_centre  = 0.0;
        figures.vsum_step    = 0.22e-3;
        figures.r_sum        = 270.0;
        figures.cinj         = 250e-15;
        figures.vql          = 0.30;
        for (int code = 0; code < 64; code++)
            figures.vtap[code] = 0.985 + code * 0.004;
        figures.c_bottom     = 330e-15;
        figures.q_steer      = 0.0;
        figures.fall_deficit = 0.0;
        figures.vref         = 0.90;
        figures.vthp         = 0.99;
        figures.vthn         = 0.81;
        figures.offset_high  = 0.0;
        figures.offset_low   = 0.0;
        figures.decision_high_ns = 1.0;
        figures.decision_low_ns  = 1.0;
    endfunction

    function automatic real quantum();
        return figures.cinj * (figures.vtap[gain_code] - figures.vql);
    endfunction

    //--------------------------------------------------------------------------
    // Block figures of a corner
    //--------------------------------------------------------------------------
    localparam int TAP_CODES    = 64;

    // A number as Python writes it: sign, digits, point, exponent
    function automatic bit is_number(input string text);
        int  index, digits;
        index = 0;
        digits = 0;
        if (index < text.len() && (text[index] == "+" || text[index] == "-")) index++;
        while (index < text.len() && text[index] >= "0" && text[index] <= "9") begin
            index++;
            digits++;
        end
        if (index < text.len() && text[index] == ".") begin
            index++;
            while (index < text.len() && text[index] >= "0" && text[index] <= "9") begin
                index++;
                digits++;
            end
        end
        if (digits == 0) return 1'b0;
        if (index < text.len() && (text[index] == "e" || text[index] == "E")) begin
            index++;
            if (index < text.len() && (text[index] == "+" || text[index] == "-")) index++;
            digits = 0;
            while (index < text.len() && text[index] >= "0" && text[index] <= "9") begin
                index++;
                digits++;
            end
            if (digits == 0) return 1'b0;
        end
        return index == text.len();
    endfunction

    function automatic bit is_code(input string text);
        if (text.len() == 0 || text.len() > 2) return 1'b0;
        foreach (text[index])
            if (text[index] < "0" || text[index] > "9") return 1'b0;
        return text.atoi() < TAP_CODES;
    endfunction

    // Words of a line; $sscanf's count is not portable at the line's end
    function automatic void split_words(input string line, output string words[$]);
        string word;
        words.delete();
        word = "";
        foreach (line[index]) begin
            if (line[index] == " " || line[index] == "\t" || line[index] == "\n" || line[index] == "\r") begin
                if (word != "") words.push_back(word);
                word = "";
            end else
                word = {word, string'(line[index])};
        end
        if (word != "") words.push_back(word);
    endfunction

    // Every line must be known and read, and every figure given once;
    // returns the first fault, or an empty string.
    function automatic string read_figures(input string path);
        int    file, line_number, code;
        string line, name, first, second;
        string words[$];
        real   value;
        bit    named[string];
        bit    tapped[int];
        file = $fopen(path, "r");
        if (file == 0) return $sformatf("no figures file %s", path);
        line_number = 0;
        while ($fgets(line, file) != 0) begin
            line_number++;
            split_words(line, words);
            name = words.size() > 0 ? words[0] : "";
            first = words.size() > 1 ? words[1] : "";
            second = words.size() > 2 ? words[2] : "";
            if (name == "vtap") begin
                if (words.size() != 3 || !is_code(first) || !is_number(second)) begin
                    $fclose(file);
                    return $sformatf("line %0d of %s is not a tap level", line_number, path);
                end
                code = first.atoi();
                if (tapped.exists(code)) begin
                    $fclose(file);
                    return $sformatf("tap %0d given twice in %s", code, path);
                end
                tapped[code] = 1'b1;
                figures.vtap[code] = second.atoreal();
                continue;
            end
            if (words.size() != 2 || !is_number(first)) begin
                $fclose(file);
                return $sformatf("line %0d of %s is not 'name value'", line_number, path);
            end
            value = first.atoreal();
            if (!set_figure(figures, name, value)) begin
                $fclose(file);
                return $sformatf("unknown figure %s on line %0d of %s", name, line_number, path);
            end
            if (named.exists(name)) begin
                $fclose(file);
                return $sformatf("figure %s given twice in %s", name, path);
            end
            named[name] = 1'b1;
        end
        $fclose(file);
        if (named.num() != FIGURE_NAMES || tapped.num() != TAP_CODES)
            return $sformatf("%s gives %0d of %0d figures and %0d of %0d tap levels", path,
                             named.num(), FIGURE_NAMES, tapped.num(), TAP_CODES);
        return "";
    endfunction

    // Figures and trim codes from the plusargs; returns the first fault
    function automatic string set_figures();
        string path, fault;
        int    code;
        set_nominal_figures();
        if ($value$plusargs("figures=%s", path)) begin
            fault = read_figures(path);
            if (fault != "") return fault;
        end
        if ($value$plusargs("gain_code=%d", code)) begin
            if (code < 0 || code >= TAP_CODES) return $sformatf("gain code %0d out of range", code);
            gain_code = 6'(code);
        end
        if ($value$plusargs("offset_code=%d", code)) begin
            if (code < 0 || code > 31) return $sformatf("offset code %0d out of range", code);
            offset_code = 5'(code);
        end
        return "";
    endfunction

    //--------------------------------------------------------------------------
    // Checks
    //--------------------------------------------------------------------------
    string check_order[$];
    int    check_misses[string];
    string check_first[string];

    task automatic check(input string name, input bit pass, input string detail);
        if (!check_misses.exists(name)) begin
            check_order.push_back(name);
            check_misses[name] = 0;
        end
        if (!pass) begin
            if (check_misses[name] == 0)
                check_first[name] = $sformatf("at %.1f ns, %s", $realtime, detail);
            check_misses[name] += 1;
        end
    endtask

    function automatic bit same_time(input real first, input real second);
        return first - second < 0.001 && second - first < 0.001;
    endfunction

    function automatic int count_difference(input logic [23:0] later, input logic [23:0] earlier);
        logic [23:0] difference;
        difference = later - earlier;
        return int'(signed'(difference));
    endfunction

    function automatic string microamps(input real amps);
        return $sformatf("%s%.1f uA", amps < 0.0 ? "-" : "+", (amps < 0.0 ? -amps : amps) * 1e6);
    endfunction

    //--------------------------------------------------------------------------
    // Input current and its charge
    //--------------------------------------------------------------------------
    real input_charge = 0.0;
    real input_time = 0.0;

    task automatic set_current(input real amps);
        input_charge += i_in * ($realtime - input_time) * 1e-9;
        input_time = $realtime;
        i_in = amps;
    endtask

    function automatic real charge_at(input real time_ns);
        return input_charge + i_in * (time_ns - input_time) * 1e-9;
    endfunction

    //--------------------------------------------------------------------------
    // Clock edges
    //--------------------------------------------------------------------------
    int  cycle = 0;
    real rise_time = 0.0;
    real fall_time = 0.0;

    always @(posedge clk) begin
        cycle += 1;
        rise_time = $realtime;
    end

    //--------------------------------------------------------------------------
    // Sequence monitor
    //--------------------------------------------------------------------------
    int  charge_sign[int];           // charge edges by cycle
    int  charge_total = 0;
    int  charges_since_reset = 0;
    int  last_charge_cycle = -1;
    int  expect_charge_fall = -1;    // charge edge due after a -1 discard edge
    int  expect_discard = -1;        // discard edge due after a +1 charge edge
    real steer_rise = -1.0;
    int  steer_edges = 0;            // pulse_n edges while steer is high
    bit  reset_window = 1'b1;        // RST_N low since the last falling edge
    bit  reset_int_before[8];        // reset_int_n ahead of each rising edge
    logic [23:0] counter_before, count_before;
    bit  latched_before = 1'b0;
    bit  ovr_before = 1'b0;
    int  charge_run[int];            // place of each charge edge in its run
    int  reset_cycle = 0;            // last edge before RST_N fell
    bit  window_over_range = 1'b0;   // an over-range count since the last load
    int  last_over_range_cycle = -1;
    bit  latch_listing = 1'b0;       // listed LATCH cases, merges allowed

    task automatic clear_sequence();
        window_over_range = 1'b0;
        last_charge_cycle = -1;
        charges_since_reset = 0;
        expect_charge_fall = -1;
        expect_discard = -1;
        steer_rise = -1.0;
        steer_edges = 0;
    endtask

    always @(negedge rst_n) begin
        reset_window = 1'b1;
        reset_cycle = cycle;
        clear_sequence();
    end

    // The charge edge at edge_cycle follows the one four clocks before in
    // the same run: same sign, and neither RST_N nor the integrator reset
    // between their decisions.
    function automatic bit continues_run(input int edge_cycle, input int sign);
        if (!charge_sign.exists(edge_cycle - 4) || charge_sign[edge_cycle - 4] != sign) return 1'b0;
        if (edge_cycle - 4 <= reset_cycle) return 1'b0;
        for (int step = 2; step <= 4; step++)
            if (!reset_int_before[(edge_cycle - step) % 8]) return 1'b0;
        return 1'b1;
    endfunction

    always @(negedge clk) begin
        fall_time = $realtime;
        counter_before = counter;
        count_before = count;
        ovr_before = ovr;
        reset_int_before[(cycle + 1) % 8] = reset_int_n;
        if (rst_n) reset_window = 1'b0;
    end

    // pulse_n edges; RST_N clears pulse_n and steer at any time
    always @(pulse_n) if (rst_n) pulse_edge();

    task automatic pulse_edge();
        int sign;
        check("pulse_n changes on rising clock edges", same_time($realtime, rise_time),
              $sformatf("pulse_n to %b between edges", pulse_n));

        // Charge edge
        if (steer) begin
            sign = pulse_n ? 1 : -1;
            steer_edges += 1;
            check("one charge edge a sequence", steer_edges == 1,
                  "a second pulse_n edge while steer is high");
            check("charge edge half a clock after steer rises",
                  steer_rise >= 0.0 && same_time($realtime - steer_rise, PERIOD_NS / 2),
                  $sformatf("steer rose at %.1f ns", steer_rise));
            if (sign < 0)
                check("discard edges in place", expect_charge_fall == cycle,
                      "-1 charge edge without its discard edge one clock before");
            else
                check("discard edges in place", expect_charge_fall == -1,
                      "+1 charge edge after a -1 discard edge");
            expect_charge_fall = -1;
            if (sign > 0) expect_discard = cycle + 2;
            if (last_charge_cycle >= 0)
                check("one count per four clocks", cycle - last_charge_cycle >= 4,
                      $sformatf("charge edges %0d clocks apart", cycle - last_charge_cycle));
            check("no sequence starts under integrator reset", reset_int_before[(cycle - 1) % 8],
                  "decision edge with reset_int_n low");
            last_charge_cycle = cycle;
            charge_run[cycle] = continues_run(cycle, sign) ? charge_run[cycle - 4] + 1 : 1;
            if (charge_run[cycle] >= OVER_RANGE_RUN) begin
                window_over_range = 1'b1;
                last_over_range_cycle = cycle;
            end
            charge_sign[cycle] = sign;
            charge_total += 1;
            charges_since_reset += sign;

        // Discard edge of a -1 count, pulse to VQL
        end else if (pulse_n) begin
            check("discard edges in place", expect_charge_fall == -1 && expect_discard == -1,
                  "pulse_n rises with steer low inside a sequence");
            expect_charge_fall = cycle + 1;

        // Discard edge of a +1 count, pulse back to VTAP
        end else begin
            check("discard edges in place", expect_discard == cycle,
                  "pulse_n falls with steer low outside a +1 count");
            expect_discard = -1;
        end
    endtask

    always @(steer) if (rst_n) steer_edge();

    task automatic steer_edge();
        check("steer changes on falling clock edges", same_time($realtime, fall_time),
              $sformatf("steer to %b between edges", steer));
        if (steer) begin
            steer_rise = $realtime;
            steer_edges = 0;
        end else begin
            check("steer high for two clocks",
                  steer_rise >= 0.0 && same_time($realtime - steer_rise, 2 * PERIOD_NS),
                  $sformatf("steer high from %.1f ns", steer_rise));
            check("one charge edge a sequence", steer_edges == 1,
                  $sformatf("%0d pulse_n edges while steer was high", steer_edges));
            steer_rise = -1.0;
        end
    endtask

    always @(latched) if (rst_n)
        check("LATCHED is a one-clock flag", same_time($realtime, rise_time),
              "LATCHED changes between edges");

    // After each rising edge
    bit  va_check_on = 1'b0;
    real va_lowest = 10.0;
    real va_highest = -10.0;
    bit  va_track = 1'b0;

    always @(posedge clk) begin
        #(SAMPLE_NS);
        after_rise();
    end

    task automatic after_rise();
        int expected;
        if (!rst_n) begin
            check("outputs idle under RST_N",
                  !pulse_n && !steer && !reset_int_n && !latched && !ovr && count == 0 && counter == 0,
                  $sformatf("pulse_n %b steer %b reset_int_n %b latched %b ovr %b count %h counter %h",
                            pulse_n, steer, reset_int_n, latched, ovr, count, counter));
        end else if (!reset_window) begin
            expected = charge_sign.exists(cycle) ? charge_sign[cycle] : 0;
            check("counter steps on the charge edge", count_difference(counter, counter_before) == expected,
                  $sformatf("counter %h to %h, charge edge step %0d", counter_before, counter, expected));
            if (latched) begin
                check("COUNT holds the counter at its loading edge", count == counter_before,
                      $sformatf("COUNT %h, counter %h", count, counter_before));
                check("OVR marks a window with a 16th back-to-back count", ovr == window_over_range,
                      $sformatf("OVR %b loaded at edge %0d, last over-range count at edge %0d",
                                ovr, cycle, last_over_range_cycle));
                window_over_range = 1'b0;
            end else begin
                check("COUNT changes only when loaded", count == count_before,
                      $sformatf("COUNT %h to %h without LATCHED", count_before, count));
                check("OVR changes only when loaded", ovr == ovr_before,
                      $sformatf("OVR %b to %b without LATCHED", ovr_before, ovr));
            end
            if (!latch_listing)
                check("LATCHED is a one-clock flag", !(latched && latched_before), "LATCHED high for two clocks");
            if (expect_charge_fall >= 0 && cycle > expect_charge_fall) begin
                check("discard edges in place", 1'b0, "-1 discard edge without its charge edge");
                expect_charge_fall = -1;
            end
            if (expect_discard >= 0 && cycle > expect_discard) begin
                check("discard edges in place", 1'b0, "+1 count without its discard edge");
                expect_discard = -1;
            end
            if (steer && steer_rise >= 0.0 && $realtime - steer_rise > 2 * PERIOD_NS) begin
                check("steer high for two clocks", 1'b0, $sformatf("steer high from %.1f ns", steer_rise));
                steer_rise = -1.0;
            end
        end
        if (va_check_on)
            check("VA inside the output range", va > figures.va_low && va < figures.va_high,
                  $sformatf("VA %.4f V", va));
        if (va_track) begin
            if (va < va_lowest) va_lowest = va;
            if (va > va_highest) va_highest = va;
        end
        latched_before = latched;
    endtask

    //--------------------------------------------------------------------------
    // Latched readings
    //--------------------------------------------------------------------------
    typedef struct {
        bit          valid;
        real         time_ns;        // loading edge
        int          cycle;          // loading edge
        real         va;
        real         charge;         // input charge up to the loading edge
        logic [23:0] count;
        bit          ovr;
        int          charges;        // signed charge edges since RST_N
    } reading_t;

    int  latch_first_cycles[$];      // first edge that may load, for each LATCH
    int  readings_taken = 0;
    int  charge_windows = 0;
    real worst_charge_error = 0.0;

    // Sequence time 1 and 2 are the only edges where COUNT must not load
    function automatic bit load_allowed(input int edge_cycle);
        return !charge_sign.exists(edge_cycle) && !charge_sign.exists(edge_cycle - 1);
    endfunction

    // The reading of a loading edge, taken after it
    function automatic reading_t loaded_reading();
        reading_t reading;
        reading.valid   = 1'b1;
        reading.time_ns = rise_time;
        reading.cycle   = cycle;
        reading.va      = va;
        reading.charge  = charge_at(rise_time);
        reading.count   = count;
        reading.ovr     = ovr;
        reading.charges = charges_since_reset;
        return reading;
    endfunction

    // LATCH for two clocks from a falling edge. It passes two flip-flops and
    // an edge detector, so the first edge that may load is three clocks after
    // the first rising edge that sees it.
    task automatic take_reading(output reading_t reading);
        int  first_cycle;
        bit  loaded;
        reading.valid = 1'b0;
        @(negedge clk);
        latch = 1'b1;
        first_cycle = cycle + 4;
        latch_first_cycles.push_back(first_cycle);
        repeat (2) @(negedge clk);
        latch = 1'b0;

        loaded = 1'b0;
        for (int waited = 0; waited < LATCH_WAIT_CLOCKS && !loaded; waited++) begin
            @(posedge clk);
            #(SAMPLE_NS);
            if (latched) begin
                loaded = 1'b1;
                check("LATCH loads at sequence time 3 or idle", cycle >= first_cycle && load_allowed(cycle),
                      $sformatf("loaded at edge %0d, first allowed %0d, charge edges at %0d or %0d",
                                cycle, first_cycle, cycle, cycle - 1));
                reading = loaded_reading();
                readings_taken += 1;
            end else if (cycle >= first_cycle) begin
                check("LATCH loads at the first allowed edge", !load_allowed(cycle),
                      $sformatf("edge %0d allowed a load and passed", cycle));
            end
        end
        check("LATCH answered by LATCHED", loaded, $sformatf("no LATCHED in %0d clocks", LATCH_WAIT_CLOCKS));
    endtask

    // Counts plus residual between two readings against the input charge
    task automatic check_charge(input string name, input reading_t first, input reading_t second);
        int  counts;
        real input_counts, output_counts, error;
        if (!first.valid || !second.valid) begin
            check(name, 1'b0, "a reading is missing");
            return;
        end
        counts = count_difference(second.count, first.count);
        input_counts = (second.charge - first.charge) / quantum();
        output_counts = counts - figures.cint * (second.va - first.va) / quantum();
        error = output_counts - input_counts;
        charge_windows += 1;
        if (error > worst_charge_error) worst_charge_error = error;
        if (-error > worst_charge_error) worst_charge_error = -error;
        check(name, error <= CHARGE_TOLERANCE && error >= -CHARGE_TOLERANCE,
              $sformatf("%0d counts and residual give %.3f counts against %.3f counts of input",
                        counts, output_counts, input_counts));
    endtask

    // Counts plus residual against the input charge, in counts
    function automatic real charge_error(input reading_t first, input reading_t second);
        real input_counts, output_counts;
        input_counts = (second.charge - first.charge) / quantum();
        output_counts = count_difference(second.count, first.count)
                      - figures.cint * (second.va - first.va) / quantum();
        return output_counts - input_counts;
    endfunction

    // Above full scale the charge is counted, or OVR marks the window
    task automatic check_charge_or_flag(input string name, input reading_t first, input reading_t second);
        real error;
        if (!first.valid || !second.valid) begin
            check(name, 1'b0, "a reading is missing");
            return;
        end
        error = charge_error(first, second);
        check(name, second.ovr || (error <= CHARGE_TOLERANCE && error >= -CHARGE_TOLERANCE),
              $sformatf("OVR clear and the charge off by %.3f counts", error));
    endtask

    task automatic wait_charge_edge(input string name);
        int start;
        bit seen;
        start = charge_total;
        seen = 1'b0;
        for (int waited = 0; waited < CHARGE_WAIT_CLOCKS && !seen; waited++) begin
            @(posedge clk);
            #(SAMPLE_NS);
            seen = charge_total != start;
        end
        check(name, seen, $sformatf("no charge edge in %0d clocks", CHARGE_WAIT_CLOCKS));
    endtask

    task automatic pulse_reset();
        @(negedge clk);
        #(1.7);
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #(3.3);
        rst_n = 1'b1;
    endtask

    //--------------------------------------------------------------------------
    // Charge at both polarities up to full scale
    //--------------------------------------------------------------------------
    task automatic charge_currents();
        real currents[11] = '{0.0, 0.3e-6, -0.3e-6, 1.2e-6, -1.2e-6, 2.4e-6, -2.4e-6,
                              3.6e-6, -3.6e-6, FULL_SCALE, -FULL_SCALE};
        reading_t first, second;
        foreach (currents[index]) begin
            @(negedge clk);
            #(1.3);
            set_current(currents[index]);
            #(200.0);
            take_reading(first);
            #(currents[index] > -1.0e-6 && currents[index] < 1.0e-6 ? 5000.0 : 2000.0);
            take_reading(second);
            check_charge({"charge at ", microamps(currents[index])}, first, second);
        end
    endtask

    //--------------------------------------------------------------------------
    // LATCH at every phase of the sequence
    //--------------------------------------------------------------------------
    // Back-to-back counts near full scale bring the first allowed edge to
    // each of the four phases in turn; at low current it falls on idle edges.
    task automatic latch_phases();
        real currents[4] = '{FULL_SCALE, -FULL_SCALE, 0.6e-6, -0.6e-6};
        reading_t previous, reading;
        foreach (currents[index]) begin
            @(negedge clk);
            #(2.1);
            set_current(currents[index]);
            #(300.0);
            take_reading(previous);
            for (int offset = 0; offset < 8; offset++) begin
                wait_charge_edge({"charge edges at ", microamps(currents[index])});
                repeat (offset) @(posedge clk);
                take_reading(reading);
                check_charge($sformatf("latch %0d clocks after a charge edge at %s", offset,
                                       microamps(currents[index])), previous, reading);
                previous = reading;
            end
        end
    endtask

    // Sequence time of the first edge that may load, as a bit of idle
    // and phases 0 to 3
    function automatic bit [4:0] phase_bit(input int first);
        if (charge_sign.exists(first))     return 5'b00100;
        if (charge_sign.exists(first - 1)) return 5'b01000;
        if (charge_sign.exists(first - 2)) return 5'b10000;
        if (charge_sign.exists(first + 1)) return 5'b00010;
        return 5'b00001;
    endfunction

    task automatic latch_coverage();
        bit [4:0] seen;           // idle, phases 0 to 3
        seen = '0;
        foreach (latch_first_cycles[index])
            seen |= phase_bit(latch_first_cycles[index]);
        check("LATCH met every phase and idle", &seen,
              $sformatf("phases 3 to 0 and idle seen as %b", seen));
    endtask

    //--------------------------------------------------------------------------
    // LATCH trains at the least times, and shorter ones listed
    //--------------------------------------------------------------------------
    // From the logic: a level must meet one rising edge, so each lasts at
    // least a clock. The edge detector passes one request, which waits up
    // to two clocks for a load edge; a second request detected before that
    // load merges with it, and one loaded at the next edge stretches LATCHED
    // to two clocks. Rising edges four clocks apart keep every request.
    localparam int TRAIN_PULSES = 3;

    reading_t loads[$];               // every load edge
    int       latched_flags = 0;      // rises of LATCHED
    bit       latched_seen = 1'b0;

    always @(posedge clk) begin
        #(SAMPLE_NS);
        if (rst_n && latched) begin
            loads.push_back(loaded_reading());
            if (!latched_seen) latched_flags += 1;
        end
        latched_seen = rst_n && latched;
    end

    // One train of LATCH pulses; the first edge that may load for each
    // request is three clocks after the rising edge that first sees it
    task automatic latch_train(input real high_clocks, input real low_clocks, output int flags,
                               output bit [4:0] phases);
        int flags_before;
        int firsts[$];
        loads.delete();
        flags_before = latched_flags;
        for (int pulse = 0; pulse < TRAIN_PULSES; pulse++) begin
            latch = 1'b1;
            firsts.push_back(cycle + 4);
            #(high_clocks * PERIOD_NS);
            latch = 1'b0;
            #(low_clocks * PERIOD_NS);
        end
        repeat (LATCH_WAIT_CLOCKS) @(posedge clk);
        #(2 * SAMPLE_NS);
        flags = latched_flags - flags_before;
        phases = '0;
        foreach (firsts[index])
            phases |= phase_bit(firsts[index]);
    endtask

    // Trains started at every phase of back-to-back counts and while idle;
    // a kept train gives one LATCHED a request, each paired with the charge
    task automatic latch_trains(input real high_clocks, input real low_clocks, input bit kept);
        real currents[4] = '{FULL_SCALE, -FULL_SCALE, 0.6e-6, -0.6e-6};
        real starts[5] = '{0.7, 2.9, 4.6, 7.4, 9.3};
        reading_t previous;
        int  flags, requests, flagged, loaded, lost, merged;
        bit [4:0] phases, seen;
        string name, listed;
        name = $sformatf("LATCH %.1f clocks high, %.1f low", high_clocks, low_clocks);
        latch_listing = !kept;
        requests = 0;
        flagged = 0;
        loaded = 0;
        seen = '0;
        foreach (currents[index]) begin
            @(negedge clk);
            #(1.9);
            set_current(currents[index]);
            #(300.0);
            take_reading(previous);
            // Counts at a corner's figures skip a clock now and then, so
            // trains go on, up to 16, until phases 0 to 3 have been met.
            for (int offset = 0; offset < 8 || (kept && seen[4:1] != 4'b1111 && offset < 16); offset++) begin
                wait_charge_edge({"charge edges at ", microamps(currents[index])});
                repeat (offset) @(posedge clk);
                @(negedge clk);
                #(starts[(offset + index) % 5]);
                latch_train(high_clocks, low_clocks, flags, phases);
                seen |= phases;
                requests += TRAIN_PULSES;
                flagged += flags;
                loaded += loads.size();
                if (kept) begin
                    check({name, " gives one LATCHED a request"},
                          flags == TRAIN_PULSES && loads.size() == TRAIN_PULSES,
                          $sformatf("%0d requests at %s gave %0d LATCHED flags and %0d loads", TRAIN_PULSES,
                                    microamps(currents[index]), flags, loads.size()));
                    foreach (loads[load]) begin
                        check_charge({name, ", charge between loads"}, previous, loads[load]);
                        previous = loads[load];
                    end
                end else if (loads.size() > 0)
                    previous = loads[loads.size() - 1];
            end
        end
        latch_listing = 1'b0;
        if (kept)
            check({name, " met every phase and idle"}, &seen,
                  $sformatf("phases 3 to 0 and idle seen as %b", seen));
        lost = requests - loaded;
        merged = loaded - flagged;
        listed = kept ? "" : ", listed only";
        $display("latch case: %s (rising edges %.1f clocks apart), %0d requests, %s", name,
                 high_clocks + low_clocks, requests,
                 $sformatf("%0d LATCHED flags, %0d loads: %0d lost, %0d merged into a two-clock LATCHED%s",
                           flagged, loaded, lost, merged, listed));
    endtask

    //--------------------------------------------------------------------------
    // Polarity reversal at full scale
    //--------------------------------------------------------------------------
    task automatic polarity_reversal();
        reading_t first, second;
        @(negedge clk);
        #(0.8);
        set_current(FULL_SCALE);
        #(500.0);
        take_reading(first);
        va_track = 1'b1;
        #(713.0);
        set_current(-FULL_SCALE);
        #(2000.0);
        set_current(FULL_SCALE);
        #(2000.0);
        take_reading(second);
        va_track = 1'b0;
        check_charge("charge across full-scale reversals", first, second);
    endtask

    //--------------------------------------------------------------------------
    // OVR clear at full scale
    //--------------------------------------------------------------------------
    localparam int FULL_SCALE_WINDOWS = 10;

    // Longest run of back-to-back counts among the charge edges after a cycle
    function automatic int longest_run(input int from_cycle);
        int longest;
        longest = 0;
        foreach (charge_run[edge_cycle])
            if (edge_cycle > from_cycle && charge_run[edge_cycle] > longest) longest = charge_run[edge_cycle];
        return longest;
    endfunction

    task automatic full_scale_flag(input real sign);
        reading_t previous, reading;
        int  from_cycle;
        bit  clear;
        string name;
        name = microamps(sign * FULL_SCALE);
        @(negedge clk);
        #(2.6);
        set_current(sign * FULL_SCALE);
        #(300.0);
        take_reading(previous);
        from_cycle = cycle;
        clear = 1'b1;
        for (int window = 0; window < FULL_SCALE_WINDOWS; window++) begin
            #(1700.0 + 130.0 * window);
            take_reading(reading);
            clear &= reading.valid && !reading.ovr;
            check_charge({"charge at ", name, " in windows of 2 us"}, previous, reading);
            previous = reading;
        end
        check({"OVR clear at ", name}, clear, "a window at full scale has OVR set");
        $display("over-range: longest back-to-back run at %s %0d counts, OVR after %0d",
                 name, longest_run(from_cycle), OVER_RANGE_RUN);
    endtask

    //--------------------------------------------------------------------------
    // Over-range, OVR and recovery
    //--------------------------------------------------------------------------
    localparam real FLAG_LIMIT_NS = 1000.0;

    function automatic int first_over_range(input int from_cycle);
        int first;
        first = -1;
        foreach (charge_run[edge_cycle])
            if (edge_cycle > from_cycle && charge_run[edge_cycle] >= OVER_RANGE_RUN && first < 0) first = edge_cycle;
        return first;
    endfunction

    // VA back inside the window after an input of the given sign ends
    task automatic wait_recovery(input real sign, output bit recovered);
        recovered = 1'b0;
        for (int waited = 0; waited < RECOVERY_WAIT_CLOCKS && !recovered; waited++) begin
            @(posedge clk);
            #(SAMPLE_NS);
            recovered = sign > 0 ? va > figures.vthn : va < figures.vthp;
        end
    endtask

    task automatic over_range(input real sign);
        reading_t onset, flagged, during, first, second;
        real step_time, step_rise;
        int  step_cycle, start, previous, counts;
        bit  spaced, recovery_seen;
        string name;
        name = microamps(sign * OVER_RANGE);

        // Step above full scale, and a reading within 1 us
        take_reading(onset);
        va_check_on = 1'b0;
        @(negedge clk);
        #(3.6);
        set_current(sign * OVER_RANGE);
        step_time = $realtime;
        step_cycle = cycle;
        step_rise = rise_time;
        start = cycle + 41;
        #(FLAG_LIMIT_NS - 10 * PERIOD_NS);
        take_reading(flagged);
        check({"OVR set within 1 us at ", name},
              flagged.valid && flagged.ovr && flagged.time_ns - step_time <= FLAG_LIMIT_NS,
              $sformatf("OVR %b loaded %.1f ns after the step", flagged.ovr, flagged.time_ns - step_time));
        check_charge_or_flag({"charge counted or flagged as ", name, " starts"}, onset, flagged);
        $display("over-range: %s step, 16th back-to-back count %.0f ns after it, OVR %b loaded %.0f ns after it",
                 name, step_rise + (first_over_range(step_cycle) - step_cycle) * PERIOD_NS - step_time,
                 flagged.ovr, flagged.time_ns - step_time);

        // One count every four clocks
        while (cycle < start + 4 * OVER_RANGE_COUNTS) @(posedge clk);
        #(SAMPLE_NS);
        counts = 0;
        previous = -1;
        spaced = 1'b1;
        for (int edge_cycle = start; edge_cycle < start + 4 * OVER_RANGE_COUNTS; edge_cycle++) begin
            if (charge_sign.exists(edge_cycle)) begin
                counts += 1;
                if (charge_sign[edge_cycle] != (sign > 0 ? 1 : -1)) spaced = 1'b0;
                if (previous >= 0 && edge_cycle - previous != 4) spaced = 1'b0;
                previous = edge_cycle;
            end
        end
        check({"one count every four clocks at ", name}, spaced && counts == OVER_RANGE_COUNTS,
              $sformatf("%0d counts in %0d clocks, evenly spaced %b", counts, 4 * OVER_RANGE_COUNTS, spaced));
        take_reading(during);
        check({"OVR set in every window at ", name}, during.valid && during.ovr,
              "a window wholly above full scale has OVR clear");
        check_charge_or_flag({"charge counted or flagged at ", name}, flagged, during);

        // Back inside full scale
        set_current(sign * 2.4e-6);
        wait_recovery(sign, recovery_seen);
        check({"recovery from ", name}, recovery_seen,
              $sformatf("VA %.3f V after %0d clocks", va, RECOVERY_WAIT_CLOCKS));
        repeat (20) @(posedge clk);
        va_check_on = 1'b1;
        take_reading(first);
        check_charge_or_flag({"charge counted or flagged in recovery from ", name}, during, first);
        check({"over-range ended before the reading after recovery from ", name},
              first.valid && last_over_range_cycle < first.cycle,
              $sformatf("last over-range count at edge %0d, reading at edge %0d",
                        last_over_range_cycle, first.cycle));
        #(2000.0);
        take_reading(second);
        check({"OVR clear in the first whole window after ", name}, second.valid && !second.ovr,
              "OVR set after the over-range ended");
        check_charge({"charge after recovery from ", name}, first, second);
    endtask

    // Loads about the 16th back-to-back count. Counting back to back, the
    // 14th charge edge at edge c is followed by the 15th at c+4, the 16th
    // count's decision at c+7 and its charge edge at c+8. Loads at c+6 and
    // c+7 leave OVR to the next window; a load at c+10 carries it.
    task automatic over_range_onset(input real sign);
        int  waits[3] = '{2, 3, 6};
        int  expected_ovr[3] = '{0, 0, 1};
        reading_t onset, reading, next;
        int  fourteenth;
        bit  found, recovery_seen;
        string name;
        foreach (waits[index]) begin
            name = $sformatf("a load %0d clocks after the 14th back-to-back count at %s", waits[index] + 4,
                             microamps(sign * OVER_RANGE));
            @(negedge clk);
            #(2.2);
            set_current(sign * 2.4e-6);
            #(1000.0);
            take_reading(onset);
            va_check_on = 1'b0;
            set_current(sign * OVER_RANGE);
            found = 1'b0;
            for (int waited = 0; waited < CHARGE_WAIT_CLOCKS && !found; waited++) begin
                @(posedge clk);
                #(SAMPLE_NS);
                found = charge_sign.exists(cycle) && charge_sign[cycle] == (sign > 0 ? 1 : -1)
                     && charge_run[cycle] == OVER_RANGE_RUN - 2;
            end
            check({"14th back-to-back count before ", name}, found, "no such count");
            fourteenth = cycle;
            repeat (waits[index]) @(posedge clk);
            take_reading(reading);
            check({name, " lands where planned"}, reading.valid && reading.cycle == fourteenth + waits[index] + 4,
                  $sformatf("loaded at edge %0d, 14th count at %0d", reading.cycle, fourteenth));
            check({"OVR of ", name}, reading.valid && reading.ovr == expected_ovr[index],
                  $sformatf("OVR %b, expected %0d", reading.ovr, expected_ovr[index]));
            check_charge_or_flag({"charge counted or flagged up to ", name}, onset, reading);
            repeat (20) @(posedge clk);
            take_reading(next);
            check({"OVR in the window after ", name}, next.valid && next.ovr, "OVR clear");

            set_current(sign * 2.4e-6);
            wait_recovery(sign, recovery_seen);
            check({"recovery after ", name}, recovery_seen, $sformatf("VA %.3f V", va));
            repeat (20) @(posedge clk);
            va_check_on = 1'b1;
        end
    endtask

    // Bursts above full scale from half scale: short ones are counted, long
    // ones flagged
    task automatic over_range_bursts(input real sign);
        real lengths[4] = '{200.0, 450.0, 700.0, 1500.0};
        reading_t first, second;
        string name;
        @(negedge clk);
        #(1.4);
        set_current(sign * 2.4e-6);
        #(500.0);
        foreach (lengths[index]) begin
            name = $sformatf("%.0f ns at %s", lengths[index], microamps(sign * OVER_RANGE));
            take_reading(first);
            va_check_on = 1'b0;
            #(3.1);
            set_current(sign * OVER_RANGE);
            #(lengths[index]);
            set_current(sign * 2.4e-6);
            #(1500.0);
            va_check_on = 1'b1;
            take_reading(second);
            check_charge_or_flag({"charge counted or flagged across a burst of ", name}, first, second);
            $display("over-range: burst of %s, OVR %b, charge off by %.3f counts", name, second.ovr,
                     charge_error(first, second));
        end
    endtask

    //--------------------------------------------------------------------------
    // RST_N at arbitrary times
    //--------------------------------------------------------------------------
    task automatic reset_instants();
        real offsets[8]  = '{0.3, 4.6, 9.2, 13.7, 18.1, 26.4, 33.8, 2.9};
        real currents[8] = '{4.8e-6, -4.8e-6, 4.8e-6, -4.8e-6, 2.4e-6, -2.4e-6, 0.3e-6, -4.8e-6};
        int  holds[8]    = '{1, 2, 3, 4, 2, 3, 5, 1};
        reading_t first, second;
        string name;
        foreach (offsets[index]) begin
            name = $sformatf("RST_N %0d (%s, %.1f ns after a charge edge)", index,
                             microamps(currents[index]), offsets[index]);
            @(negedge clk);
            #(1.1);
            set_current(currents[index]);
            #(400.0);
            wait_charge_edge({"charge edges before ", name});
            #(offsets[index]);
            rst_n = 1'b0;
            #(SAMPLE_NS);
            check({name, " clears the logic"},
                  !pulse_n && !steer && !reset_int_n && !latched && count == 0 && counter == 0,
                  $sformatf("pulse_n %b steer %b reset_int_n %b latched %b count %h counter %h",
                            pulse_n, steer, reset_int_n, latched, count, counter));
            repeat (holds[index]) @(posedge clk);
            #(3.3);
            rst_n = 1'b1;

            take_reading(first);
            check({name, " counts from zero"}, first.valid && first.count == 24'(first.charges),
                  $sformatf("COUNT %h after %0d charge edges", first.count, first.charges));
            #(1500.0);
            take_reading(second);
            check_charge({name, ", charge after release"}, first, second);
        end
    endtask

    //--------------------------------------------------------------------------
    // RESET_A at arbitrary times
    //--------------------------------------------------------------------------
    task automatic wait_reset_int(input logic level, output int clocks);
        clocks = -1;
        for (int waited = 1; waited <= 4 && clocks < 0; waited++) begin
            @(posedge clk);
            #(SAMPLE_NS);
            if (reset_int_n == level) clocks = waited;
        end
    endtask

    task automatic integrator_reset_instants();
        real offsets[7]  = '{0.4, 5.8, 12.3, 17.6, 24.9, 31.2, 8.7};
        real currents[7] = '{4.8e-6, -4.8e-6, 4.8e-6, -4.8e-6, 2.4e-6, -2.4e-6, 2.4e-6};
        int  holds[7]    = '{6, 9, 12, 7, 10, 8, 12};
        reading_t first, second;
        string name;
        int  clocks, fall_cycle, charges_held;
        bit  held, lo_seen;
        foreach (offsets[index]) begin
            name = $sformatf("RESET_A %0d (%s, %.1f ns after a charge edge)", index,
                             microamps(currents[index]), offsets[index]);
            @(negedge clk);
            #(1.9);
            set_current(currents[index]);
            #(400.0);
            wait_charge_edge({"charge edges before ", name});
            #(offsets[index]);
            reset_a = 1'b1;

            wait_reset_int(1'b0, clocks);
            check({name, " closes the integrator reset within two clocks"}, clocks >= 1 && clocks <= 2,
                  $sformatf("reset_int_n low after %0d clocks", clocks));
            fall_cycle = cycle;
            charges_held = charge_total;

            // The last case drives VA below the window while held: the
            // current through the reset switch takes VA twice the window's
            // lower half below VREF, whatever the corner's switch.
            if (index == 6)
                set_current(2.0 * (figures.vref - figures.vthn + (figures.offset_low < 0.0 ? -figures.offset_low : figures.offset_low)) / figures.r_reset);
            held = 1'b1;
            lo_seen = 1'b0;
            repeat (holds[index]) begin
                @(posedge clk);
                #(SAMPLE_NS);
                held &= !reset_int_n;
                lo_seen |= lo;
            end
            check({name, " holds the integrator reset"}, held, "reset_int_n rose while RESET_A was high");
            check({name, " completes the running sequence"},
                  !pulse_n && !steer && expect_charge_fall < 0 && expect_discard < 0,
                  $sformatf("pulse_n %b steer %b after %0d clocks held", pulse_n, steer, holds[index]));
            check({name, " starts no count while held"},
                  charge_total == charges_held || (charge_total == charges_held + 1 && last_charge_cycle == fall_cycle + 1),
                  $sformatf("%0d charge edges while held", charge_total - charges_held));
            if (index == 6) begin
                check({name, " holds the sequencer with lo asserted"}, lo_seen, "lo never asserted while held");
                set_current(currents[index]);
                repeat (3) @(posedge clk);
            end

            #(2.7);
            reset_a = 1'b0;
            wait_reset_int(1'b1, clocks);
            check({name, " opens the integrator reset within two clocks"}, clocks >= 1 && clocks <= 2,
                  $sformatf("reset_int_n high after %0d clocks", clocks));

            #(300.0);
            take_reading(first);
            #(1500.0);
            take_reading(second);
            check_charge({name, ", charge after release"}, first, second);
        end
    endtask

    //--------------------------------------------------------------------------
    // Counter wrap through zero
    //--------------------------------------------------------------------------
    task automatic wait_charges(input int target, input string name);
        bit reached;
        reached = 1'b0;
        for (int waited = 0; waited < CHARGE_WAIT_CLOCKS && !reached; waited++) begin
            @(posedge clk);
            #(SAMPLE_NS);
            reached = target > 0 ? charges_since_reset >= target : charges_since_reset <= target;
        end
        check(name, reached, $sformatf("counter %0d after %0d clocks", charges_since_reset, CHARGE_WAIT_CLOCKS));
    endtask

    task automatic counter_wrap();
        reading_t below, above, again;
        @(negedge clk);
        set_current(0.0);
        #(200.0);
        pulse_reset();

        set_current(-1.0e-6);
        wait_charges(-1, "first -1 count from reset");
        take_reading(below);
        check("one -1 count from reset reads FFFFFF", below.valid && below.count == 24'hFFFFFF && below.charges == -1,
              $sformatf("COUNT %h after %0d charge edges", below.count, below.charges));

        set_current(2.4e-6);
        wait_charges(2, "counting up through zero");
        take_reading(above);
        check("counting up wraps through zero", above.valid && above.charges >= 1 && above.count == 24'(above.charges),
              $sformatf("COUNT %h after %0d charge edges", above.count, above.charges));
        check_charge("charge across the wrap upward", below, above);

        set_current(-2.4e-6);
        wait_charges(-2, "counting down through zero");
        take_reading(again);
        check("counting down wraps through zero", again.valid && again.charges <= -1 && again.count == 24'(again.charges),
              $sformatf("COUNT %h after %0d charge edges", again.count, again.charges));
        check_charge("charge across the wrap downward", above, again);
    endtask

    //--------------------------------------------------------------------------
    // Run
    //--------------------------------------------------------------------------
    // The whole run, after the figures are read
    task automatic run_bench();
        // Reset, then release the integrator
        repeat (4) @(posedge clk);
        #(3.0);
        rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #(2.0);
        reset_a = 1'b0;
        va_check_on = 1'b1;

        charge_currents();
        latch_phases();
        latch_coverage();
        latch_trains(1.0, 3.0, 1'b1);
        latch_trains(2.0, 2.0, 1'b1);
        latch_trains(3.0, 1.0, 1'b1);
        latch_trains(0.5, 3.5, 1'b0);
        latch_trains(1.0, 0.5, 1'b0);
        latch_trains(1.0, 2.0, 1'b0);
        latch_trains(2.0, 1.0, 1'b0);
        latch_trains(1.0, 1.0, 1'b0);
        polarity_reversal();
        full_scale_flag(1.0);
        full_scale_flag(-1.0);
        over_range(1.0);
        over_range(-1.0);
        over_range_onset(1.0);
        over_range_onset(-1.0);
        over_range_bursts(1.0);
        over_range_bursts(-1.0);
        reset_instants();
        integrator_reset_instants();
        counter_wrap();
    endtask

    // A figures file that cannot be read fails the bench without a run
    initial begin
        int    failures;
        string fault;
        fault = set_figures();
        check("figures and codes read", fault == "", fault);
        clear_sequence();
        if (fault == "") run_bench();

        failures = 0;
        foreach (check_order[index])
            if (check_misses[check_order[index]] > 0) begin
                failures += 1;
                $display("failed: %s, %0d misses, first %s", check_order[index],
                         check_misses[check_order[index]], check_first[check_order[index]]);
            end
        $display("ran %0d checks over %.1f us: %0d charge edges, %0d latched readings, %0d charge windows",
                 check_order.size(), $realtime * 1e-3, charge_total, readings_taken, charge_windows);
        $display("worst charge error %.4f count against %.1f, VA %.3f to %.3f V across full-scale reversals",
                 worst_charge_error, CHARGE_TOLERANCE, va_lowest, va_highest);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
