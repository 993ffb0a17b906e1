// ------------------------------------------------------------------
// calla_ctrl_cosim.sv  calla_ctrl on one input and one output vector
// ------------------------------------------------------------------

// d_cosim times the simulation in units of the top module, which would
// be one second without this timescale, so Icarus would never advance.
`timescale 1ns/1ns

// Bit 0 of each vector is the first node of the d_cosim instance.
module calla_ctrl_cosim #(
    parameter int SPACING = 2**15
) (
    input  logic [0:8]  pins_in,
    output logic [0:13] pins_out
);

    calla_ctrl #(
        .SPACING  (SPACING)
    ) ctrl (
        .clk      (pins_in[0]),
        .rst_n    (pins_in[1]),
        .code     (pins_in[2:4]),
        .test_req (pins_in[5]),
        .search   (pins_in[6]),
        .beat     (pins_in[7]),
        .cmp      (pins_in[8]),
        .sel      (pins_out[0:2]),
        .tser     (pins_out[3]),
        .tshunt   (pins_out[4]),
        .tout     (pins_out[5]),
        .test_on  (pins_out[6]),
        .half     (pins_out[7]),
        .strobe   (pins_out[8]),
        .busy     (pins_out[9]),
        .valid    (pins_out[10]),
        .found    (pins_out[11:13])
    );

endmodule
