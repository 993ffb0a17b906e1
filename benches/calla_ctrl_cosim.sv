// ------------------------------------------------------------------
// calla_ctrl_cosim.sv  calla_ctrl on one input and one output vector
// ------------------------------------------------------------------

// d_cosim times the simulation in units of the top module, which would
// be one second without this timescale, so Icarus would never advance.
// A step of 1 ns also hides the few ps by which ngspice can step back
// after Icarus has moved on, which the shim reports as an error.
`timescale 1ns/1ns

// Bit 0 of each vector is the first node of the d_cosim instance.
module calla_ctrl_cosim (
    input  logic [0:5] pins_in,
    output logic [0:6] pins_out
);

    calla_ctrl ctrl (
        .clk      (pins_in[0]),
        .rst_n    (pins_in[1]),
        .code     (pins_in[2:4]),
        .test_req (pins_in[5]),
        .sel      (pins_out[0:2]),
        .tser     (pins_out[3]),
        .tshunt   (pins_out[4]),
        .tout     (pins_out[5]),
        .test_on  (pins_out[6])
    );

endmodule
