// one input and one output vector, because vlnggen reorders scalar ports
module phonoramp_cosim (
    input  logic [14:0] in_vector,
    output logic [20:0] out_vector
);

    phonoramp_ctrl ctrl (
        .clk        (in_vector[14]),
        .rst_n      (in_vector[13]),
        .fire_q     (in_vector[12]),
        .fire_fall_q(in_vector[11]),
        .k          (in_vector[10:6]),
        .code       (in_vector[5:0]),
        .bias_en    (out_vector[20]),
        .pre        (out_vector[19]),
        .cal_arm    (out_vector[18]),
        .arm        (out_vector[17]),
        .out_en     (out_vector[16]),
        .ready      (out_vector[15]),
        .trim_limit (out_vector[14]),
        .trim       (out_vector[13:6]),
        .tap        (out_vector[5:0])
    );

endmodule
