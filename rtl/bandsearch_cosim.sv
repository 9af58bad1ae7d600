// d_cosim wraps a module in one input vector and one output vector, highest bit first.
`timescale 1ns / 1ps

module bandsearch_cosim (
    input  logic [10:0] inputs,
    output logic [10:0] outputs
);

    bandsearch search (
        .clk_ref   (inputs[10]),
        .clk_div   (inputs[9]),
        .rst_n     (inputs[8]),
        .open_loop (inputs[7]),
        .band_force(inputs[6]),
        .band_in   (inputs[5:0]),
        .band      (outputs[10:5]),
        .preset    (outputs[4]),
        .cp_en     (outputs[3]),
        .pre_en    (outputs[2]),
        .kick      (outputs[1]),
        .done      (outputs[0])
    );

endmodule
