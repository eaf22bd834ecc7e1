// Feedback divider

`include "disciplines.vams"

module divider_model(vout, fb, vss);
    inout vout, fb, vss;
    electrical vout, fb, vss;

    // ratio and total resistance
    parameter real ratio = 0.2 from (0:1);
    parameter real total = 300e3 from (0:inf);

    analog begin
        I(vout, vss) <+ V(vout, vss) / total;
        V(fb, vss) <+ ratio * V(vout, vss);
    end
endmodule
