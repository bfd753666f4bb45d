//------------------------------------------------------------------------------
// channel_cosim.sv
// Vector wrapper of the channel logic for d_cosim
//------------------------------------------------------------------------------

// vlnggen reorders named ports, so the logic is reached through one input and
// one output vector, most significant bit first in the d_cosim instance.
module channel_cosim (
    input  logic [5:0]  in,
    output logic [28:0] out
);

    channel_logic logic_core (
        .clk         (in[5]),
        .rst_n       (in[4]),
        .reset_a     (in[3]),
        .latch       (in[2]),
        .hi          (in[1]),
        .lo          (in[0]),
        .pulse_n     (out[28]),
        .steer       (out[27]),
        .reset_int_n (out[26]),
        .latched     (out[25]),
        .ovr         (out[24]),
        .count       (out[23:0])
    );

endmodule
