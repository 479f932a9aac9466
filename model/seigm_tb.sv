`timescale 1ns / 1ps

// drives the model as the transistor benches drive the channel: chord Gm at +-50 mV dc over every code,
// then a 10 kHz sine at each code and amplitude of the thd plan, one period recorded after it settles
module seigm_tb;
    localparam real COMMON = 1.65;
    localparam real CHORD = 0.050;
    localparam real F0 = 10.0e3;
    localparam real PI = 3.141592653589793;
    localparam int SAMPLES = 2000;
    localparam real SAMPLE_NS = 1.0e9 / F0 / SAMPLES;
    localparam int CODES [3] = '{8, 32, 63};

    real inp = COMMON;
    real inn = COMMON;
    logic en = 1'b1;
    logic [5:0] gm = 6'd0;
    real outp;
    real outn;

    seigm dut (.inp(inp), .inn(inn), .en(en), .gm(gm), .outp(outp), .outn(outn));

    task automatic drive(input real vin);
        inp = COMMON + vin / 2.0;
        inn = COMMON - vin / 2.0;
    endtask

    task automatic sine(input logic [5:0] code, input real amplitude, input int point, input int file);
        real start;
        gm = code;
        start = $realtime;
        // a tenth of a period of settling, then one whole period from end to end
        for (int index = 0; index < SAMPLES / 10 + SAMPLES; index++) begin
            drive(amplitude * $sin(2.0 * PI * F0 * ($realtime - start) * 1.0e-9));
            #(SAMPLE_NS);
            if (index >= SAMPLES / 10 - 1)
                $fdisplay(file, "%0d %.12e %.12e", point, ($realtime - start) * 1.0e-9, (outp - outn) / 2.0);
        end
    endtask

    initial begin
        int file;
        int points;
        int point;
        real vdp;
        real idp;

        file = $fopen("model_gm_raw.dat", "w");
        $fdisplay(file, "code vdp vdn idp idn");
        for (int code = 0; code < 64; code++) begin
            gm = code[5:0];
            drive(CHORD);
            #500;
            vdp = inp - inn;
            idp = (outp - outn) / 2.0;
            drive(-CHORD);
            #500;
            $fdisplay(file, "%0d %.12e %.12e %.12e %.12e", code, vdp, inp - inn, idp, (outp - outn) / 2.0);
        end
        $fclose(file);

        points = $fopen("model_points.dat", "w");
        file = $fopen("model_wave.dat", "w");
        $fdisplay(points, "point code amplitude_mv");
        $fdisplay(file, "point time id");
        point = 0;
        for (int code = 0; code < 64; code++) begin
            $fdisplay(points, "%0d %0d 150", point, code);
            sine(code[5:0], 0.150, point, file);
            point++;
        end
        foreach (CODES[index]) begin
            for (int amplitude = 25; amplitude <= 200; amplitude += 25) begin
                $fdisplay(points, "%0d %0d %0d", point, CODES[index], amplitude);
                sine(CODES[index][5:0], amplitude * 1.0e-3, point, file);
                point++;
            end
        end
        $fclose(file);
        $fclose(points);
        $finish;
    end
endmodule
