// Auto-zeroed comparator

`include "disciplines.vams"

module comparator_model(vin, vss, s1, az, cmp_en, cmp);
    inout vin, vss, s1, az, cmp_en, cmp;
    electrical vin, vss, s1, az, cmp_en, cmp;

    // trip point as a share of the supply, and the conductance that holds s1 there
    parameter real trip = 0.5 from (0:1);
    parameter real gzero = 100e-6 from (0:inf);

    // decision and logic sharpness, in V
    parameter real vdecide = 2e-3 from (0:inf);
    parameter real vlogic = 20e-3 from (0:inf);
    parameter real rout = 1e3 from (0:inf);

    real supply, enabled, zeroing, level;

    analog begin
        supply = V(vin, vss);
        enabled = 0.5 * (1 + tanh((V(cmp_en, vss) - supply / 2) / vlogic));
        zeroing = enabled * 0.5 * (1 + tanh((V(az, vss) - supply / 2) / vlogic));

        // hold s1 at the trip point while zeroing
        I(s1, vss) <+ zeroing * gzero * (V(s1, vss) - trip * supply);

        // go high when s1 falls below the trip point, low while disabled or zeroing
        level = enabled * (1 - zeroing) * supply * 0.5 * (1 + tanh((trip * supply - V(s1, vss)) / vdecide));
        I(cmp, vss) <+ (V(cmp, vss) - level) / rout;
    end
endmodule
