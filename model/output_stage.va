// Driver and pass device

`include "disciplines.vams"

module output_stage_model(vin, vss, s1, drv_en, pass_en, vout);
    inout vin, vss, s1, drv_en, pass_en, vout;
    electrical vin, vss, s1, drv_en, pass_en, vout;

    // s1 at which the pass device carries half its peak current, its peak, and the slope
    parameter real s1_half = 0.45 from (0:inf);
    parameter real peak = 20e-3 from (0:inf);
    parameter real vslope = 60e-3 from (0:inf);

    // pass device on-resistance at full drive, and the gate's delay
    parameter real ron = 5 from (0:inf);
    parameter real tgate = 0.3e-6 from (0:inf);
    parameter real vlogic = 20e-3 from (0:inf);

    electrical drive;
    real supply, enabled, demand;

    analog begin
        supply = V(vin, vss);
        enabled = 0.5 * (1 + tanh((V(drv_en, vss) - supply / 2) / vlogic))
            * 0.5 * (1 + tanh((V(pass_en, vss) - supply / 2) / vlogic));

        // follow s1 through the driver's pole
        I(drive, vss) <+ V(drive, vss) - V(s1, vss);
        I(drive, vss) <+ ddt(tgate * V(drive, vss));

        // source more current as s1 falls, limited by the headroom across the pass device
        demand = enabled * peak * 0.5 * (1 + tanh((s1_half - V(drive, vss)) / vslope));
        I(vin, vout) <+ demand * tanh(V(vin, vout) / (ron * peak));
    end
endmodule
