// ---------------------------------------------------------------------------
// tayra_ctrl_cosim.sv    tayra_ctrl behind vectors for d_cosim
// ---------------------------------------------------------------------------

// vlnggen lists ports as Verilator stores them, grouped by width, so the
// outputs are two vectors of the same 32-bit class and keep their order.
// Its shim wraps the bit index at 32, so no vector is wider than that.
module tayra_ctrl_cosim (
    input  logic [3:0]  inputs,     // cmp en rst_n clk
    output logic [20:0] controls,   // valid_dem valid fault sel chop mux ka st s2 s1 bias_en
    output logic [31:0] words       // duty_dem duty
);

    tayra_ctrl control (
        .clk       (inputs[0]),
        .rst_n     (inputs[1]),
        .en        (inputs[2]),
        .cmp       (inputs[3]),
        .bias_en   (controls[0]),
        .s1        (controls[1]),
        .s2        (controls[2]),
        .st        (controls[5:3]),
        .ka        (controls[6]),
        .mux       (controls[7]),
        .chop      (controls[8]),
        .sel       (controls[17:9]),
        .fault     (controls[18]),
        .valid     (controls[19]),
        .valid_dem (controls[20]),
        .duty      (words[15:0]),
        .duty_dem  (words[31:16])
    );

endmodule
