// Error amplifier with trim

`include "disciplines.vams"

module ea_model(vin, vss, vref, fb, cal, t0, t1, t2, t3, t4, s1);
    inout vin, vss, vref, fb, cal, t0, t1, t2, t3, t4, s1;
    electrical vin, vss, vref, fb, cal, t0, t1, t2, t3, t4, s1;

    // input difference at code 0 and the weight of each trim bit, in V
    parameter real offset0 = -10e-3;
    parameter real weight0 = 0.6e-3;
    parameter real weight1 = 1.2e-3;
    parameter real weight2 = 2.4e-3;
    parameter real weight3 = 4.8e-3;
    parameter real weight4 = 9.6e-3;

    // first stage: transconductance, output resistance, load and swing
    parameter real gm = 15e-6 from (0:inf);
    parameter real ro = 100e6 from (0:inf);
    parameter real cs1 = 0.2e-12 from (0:inf);
    parameter real vlinear = 70e-3 from (0:inf);
    parameter real vsat = 50e-3 from (0:inf);

    // logic threshold sharpness, in V
    parameter real vlogic = 20e-3 from (0:inf);

    real supply, offset, cal_on, error, rest, current;

    analog begin
        supply = V(vin, vss);

        // read the code as the sum of the bit weights
        offset = offset0
            + weight0 * 0.5 * (1 + tanh((V(t0, vss) - supply / 2) / vlogic))
            + weight1 * 0.5 * (1 + tanh((V(t1, vss) - supply / 2) / vlogic))
            + weight2 * 0.5 * (1 + tanh((V(t2, vss) - supply / 2) / vlogic))
            + weight3 * 0.5 * (1 + tanh((V(t3, vss) - supply / 2) / vlogic))
            + weight4 * 0.5 * (1 + tanh((V(t4, vss) - supply / 2) / vlogic));

        // tie both inputs to vref during calibration
        cal_on = 0.5 * (1 + tanh((V(cal, vss) - supply / 2) / vlogic));

        // shift the code down by half a step during calibration
        // The DAC steers one unit, half of bit 0, into the other folding node
        // while cal is high, so the search ends on the nearest code.
        offset = offset - cal_on * 0.5 * weight0;
        error = (1 - cal_on) * V(fb, vref) - offset;

        // drive s1 up with the error, towards mid-supply at rest
        // The output current fades within vsat of either rail, so s1 stays between them.
        rest = V(vss) + supply / 2;
        current = gm * vlinear * tanh(error / vlinear);
        I(vin, s1) <+ max(current, 0) * tanh(V(vin, s1) / vsat);
        I(s1, vss) <+ max(-current, 0) * tanh(V(s1, vss) / vsat);
        I(s1, vss) <+ (V(s1) - rest) / ro;
        I(s1, vss) <+ ddt(cs1 * V(s1, vss));
    end
endmodule
