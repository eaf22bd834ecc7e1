// Calibration controller for d_cosim

module cal_ctrl_cosim (
    input  logic [2:0]  din,
    output logic [10:0] dout
);

    cal_ctrl controller (
        .clk     (din[0]),
        .rst_n   (din[1]),
        .cmp     (din[2]),
        .cal     (dout[0]),
        .az      (dout[1]),
        .cmp_en  (dout[2]),
        .drv_en  (dout[3]),
        .pass_en (dout[4]),
        .trim    (dout[9:5]),
        .ready   (dout[10])
    );

endmodule
