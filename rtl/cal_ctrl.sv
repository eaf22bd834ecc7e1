// Calibration controller

module cal_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       cal,
    output logic       az,
    output logic       cmp_en,
    output logic       drv_en,
    output logic       pass_en,
    output logic [4:0] trim,
    output logic       ready
);

    localparam int SETTLE_CYCLES = 1;
    localparam int SOFT_START_CYCLES = 7;

    typedef enum logic [2:0] {
        SETTLE,
        SEARCH,
        ENABLE,
        SOFT_START,
        DONE
    } state_t;

    state_t      state;
    logic [2:0]  count;
    logic [2:0]  bit_index;
    logic [1:0]  reset_sync;
    logic        reset_sync_n;
    logic        az_hold;
    logic        az_window;

    // Synchronise reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_sync_n = reset_sync[1];

    // Sequence and search
    // cal and az are high from reset, so the first stage settles through the
    // synchroniser's two periods already. The sequencer starts in its single
    // settle period, which keeps READY within 200 us at any clock phase.
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            state     <= SETTLE;
            count     <= '0;
            bit_index <= 3'd4;
            trim      <= 5'b10000;
            cal       <= 1'b1;
            cmp_en    <= 1'b1;
            drv_en    <= 1'b0;
            ready     <= 1'b0;
        end else begin
            unique case (state)
                SETTLE: begin
                    if (count == 3'(SETTLE_CYCLES - 1)) begin
                        state     <= SEARCH;
                        bit_index <= 3'd4;
                    end else begin
                        count <= count + 3'd1;
                    end
                end

                // Raising the code pulls s1 down, which drives the inverter
                // output high, so cmp high means the code is too high and the
                // bit under trial is cleared.
                SEARCH: begin
                    trim[bit_index] <= !cmp;
                    if (bit_index == 3'd0) begin
                        state  <= ENABLE;
                        cal    <= 1'b0;
                        cmp_en <= 1'b0;
                        drv_en <= 1'b1;
                    end else begin
                        trim[bit_index - 3'd1] <= 1'b1;
                        bit_index              <= bit_index - 3'd1;
                    end
                end

                ENABLE: begin
                    state <= SOFT_START;
                    count <= '0;
                end

                SOFT_START: begin
                    if (count == 3'(SOFT_START_CYCLES - 1)) begin
                        state <= DONE;
                        ready <= 1'b1;
                    end else begin
                        count <= count + 3'd1;
                    end
                end

                DONE: ;

                default: state <= SETTLE;
            endcase
        end
    end

    // Launch the half-cycle controls on the falling edge
    // Release the pass gate half a clock period ahead of drv_en. The gate
    // diode then holds the pass device off, and the driver never fights the
    // pull-up while the loop is still open.
    always_ff @(negedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            az_hold   <= 1'b1;
            az_window <= 1'b1;
            pass_en   <= 1'b0;
        end else begin
            az_hold   <= state == SETTLE;
            az_window <= (state == SETTLE) || ((state == SEARCH) && (bit_index != 3'd0));
            pass_en   <= drv_en || ((state == SEARCH) && (bit_index == 3'd0));
        end
    end

    // Gate auto-zero with the clock high phase
    // Both terms change only on the falling edge, while clk is low or falling
    // with them, so az cannot glitch.
    assign az = az_hold | (az_window & clk);

endmodule
