// Calibration controller reset bench

module controller_reset_tb;

    // Clock, in simulator steps
    localparam int PERIOD = 40;
    localparam int HALF = PERIOD / 2;
    localparam int QUARTER = PERIOD / 4;

    localparam int READY_EDGE = 18;
    localparam int OUTPUTS = 11;
    localparam logic [4:0] TARGET = 5'b10110;

    logic       clk = 1'b0;
    logic       clock_running = 1'b0;
    logic       rst_n;
    logic       cmp;
    logic       cal;
    logic       az;
    logic       cmp_en;
    logic       drv_en;
    logic       pass_en;
    logic [4:0] trim;
    logic       ready;
    logic [OUTPUTS-1:0] outputs;

    int unknown_outputs = 0;
    int points = 0;
    int scenario_unknown;
    int scenario_points;

    cal_ctrl dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .cmp     (cmp),
        .cal     (cal),
        .az      (az),
        .cmp_en  (cmp_en),
        .drv_en  (drv_en),
        .pass_en (pass_en),
        .trim    (trim),
        .ready   (ready)
    );

    always #(HALF) if (clock_running) clk = ~clk;

    // Model the comparator
    assign cmp = trim > TARGET;

    assign outputs = {ready, trim, pass_en, drv_en, cmp_en, az, cal};

    `include "controller_outputs.svh"

    function automatic int count_unknown();
        int unknown = 0;
        for (int index = 0; index < OUTPUTS; index++)
            if ($isunknown(outputs[index])) unknown++;
        return unknown;
    endfunction

    // Count unknown output bits at one point
    task automatic check_known(string where);
        string names = "";
        int    unknown = count_unknown();

        for (int index = 0; index < OUTPUTS; index++)
            if ($isunknown(outputs[index]))
                names = {names, " ", output_name(index), " ", $sformatf("%b", outputs[index])};
        points++;
        scenario_points++;
        unknown_outputs += unknown;
        scenario_unknown += unknown;
        if (unknown > 0) $display("UNKNOWN %s:%s", where, names);
    endtask

    task automatic start_scenario();
        scenario_unknown = 0;
        scenario_points = 0;
    endtask

    task automatic end_scenario(string name);
        $display("%s: %0d unknown output bits at %0d points", name, scenario_unknown, scenario_points);
    endtask

    // Check after rst_n falls
    task automatic check_reset(string from);
        #1 check_known({"just after rst_n falls from ", from});
        #(QUARTER) check_known({"a quarter period after rst_n falls from ", from});
        repeat (2) @(posedge clk);
        #(QUARTER) check_known({"two edges after rst_n falls from ", from});
    endtask

    // Release off the clock edges and check through ready
    task automatic release_and_check(string name);
        @(negedge clk);
        #(QUARTER);
        rst_n = 1'b1;
        #1 check_known({name, ", just after rst_n rises"});
        for (int edge_number = 1; edge_number <= READY_EDGE + 2; edge_number++) begin
            @(posedge clk);
            #(QUARTER) check_known($sformatf("%s, edge %0d", name, edge_number));
            #(HALF) check_known($sformatf("%s, edge %0d.5", name, edge_number));
        end
    endtask

    initial begin
        $display("controller reset bench: target %05b", TARGET);

        // Power up with the clock stopped
        // The registers hold no initial value, and rst_n goes from unknown to
        // low, which is the only edge the asynchronous resets can see.
        start_scenario();
        #(PERIOD + 7);
        $display("power-up: %0d of %0d output bits unknown before reset", count_unknown(), OUTPUTS);
        rst_n = 1'b0;
        #1 check_known("power-up, just after rst_n falls, clock stopped");
        #(PERIOD) check_known("power-up, one period after rst_n falls, clock stopped");

        // Start the clock in reset
        clock_running = 1'b1;
        repeat (3) @(posedge clk);
        #(QUARTER) check_known("power-up, three edges into reset");
        #(HALF) check_known("power-up, three and a half edges into reset");
        release_and_check("power-up");
        end_scenario("power-up");

        // Reset from each stage of the sequence
        for (int stop = 1; stop <= READY_EDGE + 1; stop += 3) begin
            start_scenario();
            @(negedge clk);
            #(QUARTER);
            rst_n = 1'b0;
            check_reset("ready");

            // Abort a fresh calibration
            @(negedge clk);
            #(QUARTER);
            rst_n = 1'b1;
            repeat (stop) @(posedge clk);
            #(stop % 2 ? QUARTER : HALF + QUARTER);
            rst_n = 1'b0;
            check_reset($sformatf("edge %0d", stop));
            release_and_check($sformatf("reset at edge %0d", stop));
            end_scenario($sformatf("reset at edge %0d", stop));
        end

        $display("%0d points checked", points);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
