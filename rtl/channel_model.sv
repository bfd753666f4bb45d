//------------------------------------------------------------------------------
// channel_model.sv
// Real-number model of the readout channel
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

// Block figures that set the model, each from a block run at one corner
package channel_model_figures;

    typedef struct {
        // Integrator
        real cint;               // F, feedback capacitor
        real csum;               // F, summing node to ground, detector included
        real gain;               // V/V, amplifier open-loop gain
        real va_low;             // V, lowest amplifier output
        real va_high;            // V, highest amplifier output
        real r_reset;            // ohm, integrator reset switch
        real i_leak;             // A, leakage into the summing node

        // Summing node offset from VREF
        real vsum_centre;        // V, idle, offset code 16
        real vsum_step;          // V per offset code
        real r_sum;              // ohm, offset per ampere of input current

        // Injection path
        real cinj;               // F, effective injection capacitance
        real vql;                // V, top plate low level
        real vtap [64];          // V, top plate high level by gain code
        real c_bottom;           // F, bottom plate and its parasitic
        real q_steer;            // C, net steering-switch charge a count
        real fall_deficit;       // share of Qc lost on the charge edge of a -1 count

        // Window comparators
        real vref;               // V
        real vthp;               // V
        real vthn;               // V
        real offset_high;        // V, VA above VTHP by this much to trip
        real offset_low;         // V, VA below VTHN by this much to trip
        real decision_high_ns;   // ns, strobe to hi
        real decision_low_ns;    // ns, strobe to lo
    } figures_t;

    // One figure by its name in the figures file; 0 for an unknown name
    function automatic bit set_figure(inout figures_t figures, input string name, input real value);
        case (name)
            "cint":             figures.cint = value;
            "csum":             figures.csum = value;
            "gain":             figures.gain = value;
            "va_low":           figures.va_low = value;
            "va_high":          figures.va_high = value;
            "r_reset":          figures.r_reset = value;
            "i_leak":           figures.i_leak = value;
            "vsum_centre":      figures.vsum_centre = value;
            "vsum_step":        figures.vsum_step = value;
            "r_sum":            figures.r_sum = value;
            "cinj":             figures.cinj = value;
            "vql":              figures.vql = value;
            "c_bottom":         figures.c_bottom = value;
            "q_steer":          figures.q_steer = value;
            "fall_deficit":     figures.fall_deficit = value;
            "vref":             figures.vref = value;
            "vthp":             figures.vthp = value;
            "vthn":             figures.vthn = value;
            "offset_high":      figures.offset_high = value;
            "offset_low":       figures.offset_low = value;
            "decision_high_ns": figures.decision_high_ns = value;
            "decision_low_ns":  figures.decision_low_ns = value;
            default: return 1'b0;
        endcase
        return 1'b1;
    endfunction

    localparam int FIGURE_NAMES = 22;

endpackage

module channel_model
    import channel_model_figures::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic        reset_a,
    input  logic        latch,
    input  real         i_in,
    input  logic [5:0]  gain_code,
    input  logic [4:0]  offset_code,
    input  figures_t    figures,
    output logic        latched,
    output logic [23:0] count,
    output logic        ovr,
    output real         va,
    output real         vsum,
    output logic        pulse_n,
    output logic        steer,
    output logic        reset_int_n,
    output logic        hi,
    output logic        lo
);

    // Logic, the same RTL as the chip's
    channel_logic logic_core (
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

    // Charge state
    // q is the charge that has entered the summing node and its capacitors
    // since power-up; VA and V_SUM follow from it at every event.
    real q;
    real t_last;
    real i_held;
    real x, y;

    initial begin
        q      = 0.0;
        t_last = 0.0;
        i_held = 0.0;
        hi     = 1'b0;
        lo     = 1'b0;
    end

    // Summing node offset at rest: offset trim and the input current that
    // the amplifier carries through Cint
    function automatic real rest_offset(input real current);
        return figures.vsum_centre
             + figures.vsum_step * (real'(offset_code) - 16.0)
             + figures.r_sum * current;
    endfunction

    // Integrator with finite gain and output range
    //   q = Cint (x - y) + Csum x,   y = -A (x - x0),   x, y from VREF
    task automatic settle_nodes();
        real x0, c_total;
        x0 = rest_offset(i_held);
        c_total = figures.cint + figures.csum;
        if (!reset_int_n) begin
            x = x0;
            y = x0 - i_held * figures.r_reset;
            q = figures.cint * (x - y) + figures.csum * x;
        end else begin
            y = (c_total * x0 - q) / (figures.cint + c_total / figures.gain);
            if (figures.vref + y > figures.va_high)
                y = figures.va_high - figures.vref;
            if (figures.vref + y < figures.va_low)
                y = figures.va_low - figures.vref;
            x = (q + figures.cint * y) / c_total;
        end
        va   = figures.vref + y;
        vsum = figures.vref + x;
    endtask

    // Input and leakage charge up to now
    task automatic advance();
        real now;
        now = $realtime;
        q = q + (i_held + figures.i_leak) * (now - t_last) * 1e-9;
        t_last = now;
        settle_nodes();
    endtask

    always @(i_in) begin
        advance();
        i_held = i_in;
        settle_nodes();
    end

    always @(reset_int_n or offset_code) advance();

    // Charge edge: a pulse edge while the bottom plate is on the summing
    // node. Every count also takes e = C_B x + q_steer from the node.
    real qc, extra;

    always @(pulse_n) begin
        advance();
        if (steer) begin
            qc    = figures.cinj * (figures.vtap[gain_code] - figures.vql);
            extra = figures.c_bottom * x + figures.q_steer;
            if (pulse_n)
                q = q - (qc + extra);
            else
                q = q + (qc * (1.0 - figures.fall_deficit) - extra);
            settle_nodes();
        end
    end

    // Window comparators, strobed on the rising clock edge
    logic hi_decision, lo_decision;

    always @(posedge clk) begin
        advance();
        hi_decision = va > figures.vthp + figures.offset_high;
        lo_decision = va < figures.vthn - figures.offset_low;
        hi <= #(figures.decision_high_ns) hi_decision;
        lo <= #(figures.decision_low_ns) lo_decision;
    end

    always @(negedge clk) advance();

endmodule
