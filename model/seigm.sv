`timescale 1ns / 1ps

// seigm real-number model: Gm set by the code, a cubic compression of the input and one pole.
// The parameters are those of one corner, written by model/params.py into seigm_params.svh from the
// pair, DAC and core block benches; put the folder of the chosen corner on the include path.
module seigm (
    input  real        inp,
    input  real        inn,
    input  logic       en,
    input  logic [5:0] gm,
    output real        outp,
    output real        outn
);
    `include "seigm_params.svh"

    localparam real STEP_NS = 1.0;
    localparam real SETTLE = 1.0 - $exp(-STEP_NS * 1.0e-9 * 2.0 * 3.141592653589793 * POLE_HZ);

    localparam real IX8 = BIT_WEIGHT[3];
    localparam real IX63 = BIT_WEIGHT[0] + BIT_WEIGHT[1] + BIT_WEIGHT[2] + BIT_WEIGHT[3] + BIT_WEIGHT[4] + BIT_WEIGHT[5];

    real ix;
    real gm_code;
    real vin;
    real target;
    real id = 0.0;

    // code law: IX from the DAC's six bit weights, less IC, plus the code-independent current I0,
    // and the squarers' bow, which is zero at codes 8 and 63 where KT and I0 were taken
    always_comb begin
        ix = 0.0;
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if (gm[bit_index]) ix += BIT_WEIGHT[bit_index];
        gm_code = GM1 * KT * (ix - IC + I0 + BOW * (ix - IX8) * (ix - IX63) / IX63);
    end

    // compression of the input pair and squarers
    always_comb begin
        vin = inp - inn;
        target = en ? gm_code * (vin - CUBIC * vin * vin * vin) : 0.0;
    end

    // one pole, stepped exactly for an input held over each step
    initial forever begin
        #(STEP_NS);
        id += (target - id) * SETTLE;
    end

    // outp sources id into its load and outn sinks it
    assign outp = id;
    assign outn = -id;
endmodule
