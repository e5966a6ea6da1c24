// ---------------------------------------------------------------------------
// tayra_ctrl_cosim.sv    tayra_ctrl behind one input and one output vector
// ---------------------------------------------------------------------------

// vlnggen reorders the ports of a co-simulated module, so d_cosim sees
// exactly two vectors here.
module tayra_ctrl_cosim (
    input  logic [3:0]  inputs,     // cmp en rst_n clk
    output logic [52:0] outputs     // valid_dem valid fault duty_dem duty sel chop mux ka st s2 s1 bias_en
);

    tayra_ctrl control (
        .clk       (inputs[0]),
        .rst_n     (inputs[1]),
        .en        (inputs[2]),
        .cmp       (inputs[3]),
        .bias_en   (outputs[0]),
        .s1        (outputs[1]),
        .s2        (outputs[2]),
        .st        (outputs[5:3]),
        .ka        (outputs[6]),
        .mux       (outputs[7]),
        .chop      (outputs[8]),
        .sel       (outputs[17:9]),
        .duty      (outputs[33:18]),
        .duty_dem  (outputs[49:34]),
        .fault     (outputs[50]),
        .valid     (outputs[51]),
        .valid_dem (outputs[52])
    );

endmodule
