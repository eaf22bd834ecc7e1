// Calibration controller bench

module controller_tb;

    // Clock, in simulator steps
    localparam int PERIOD = 40;
    localparam int HALF = PERIOD / 2;
    localparam int QUARTER = PERIOD / 4;

    // Sequence lengths
    localparam int SYNC_FLOPS = 2;
    localparam int SETTLE_CYCLES = 1;
    localparam int SEARCH_CYCLES = 5;
    localparam int ENABLE_CYCLES = 1;
    localparam int SOFT_START_CYCLES = 7;
    localparam int HOLD_CYCLES = 20;

    // Rising edges after rst_n
    // The synchronised reset rises on edge SYNC_FLOPS, and the sequencer
    // settles from there.
    localparam int SEARCH_EDGE = SYNC_FLOPS + SETTLE_CYCLES;
    localparam int ENABLE_EDGE = SEARCH_EDGE + SEARCH_CYCLES;
    localparam int READY_EDGE = ENABLE_EDGE + ENABLE_CYCLES + SOFT_START_CYCLES;
    localparam int LAST_PERIOD = READY_EDGE + HOLD_CYCLES - 1;
    localparam int LAST_STAMP = 2 * LAST_PERIOD + 1;

    // Output vector, in the order of the cosimulation wrapper
    localparam int OUTPUTS = 11;
    localparam logic [OUTPUTS-1:0] RESET_OUTPUTS = {1'b0, 5'b10000, 1'b0, 1'b0, 1'b1, 1'b1, 1'b1};
    localparam int MAX_CHANGES = 16;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [4:0] target = '0;
    logic       cmp;
    logic       cal;
    logic       az;
    logic       cmp_en;
    logic       drv_en;
    logic       pass_en;
    logic [4:0] trim;
    logic       ready;
    logic [OUTPUTS-1:0] outputs;

    int checks = 0;
    int failures = 0;
    int target_failures;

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

    always #(HALF) clk = ~clk;

    // Model the comparator
    assign cmp = trim > target;

    assign outputs = {ready, trim, pass_en, drv_en, cmp_en, az, cal};

    `include "controller_outputs.svh"

    // Name a half period
    // Stamp 2n is rising edge n after rst_n and 2n + 1 the falling edge after
    // it; stamp 1 is the time from rst_n to the first rising edge.
    function automatic string stamp_name(int stamp);
        if (stamp < 0)  return "off the clock edges";
        if (stamp < 2)  return "before edge 1";
        if (stamp % 2)  return $sformatf("edge %0d.5", stamp / 2);
        return $sformatf("edge %0d", stamp / 2);
    endfunction

    function automatic string different_outputs(logic [OUTPUTS-1:0] seen, logic [OUTPUTS-1:0] expected);
        string names = "";
        for (int index = 0; index < OUTPUTS; index++)
            if (seen[index] !== expected[index])
                names = {names, " ", output_name(index), " ", $sformatf("%b", seen[index])};
        return names;
    endfunction

    task automatic check(input logic condition, input string message);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            target_failures++;
            $display("FAIL target %05b: %s", target, message);
        end
    endtask

    // Predict the code after some decisions
    function automatic logic [4:0] search_code(int decisions, logic [4:0] code_target);
        logic [4:0] code = 5'b10000;
        for (int index = 4; index > 4 - decisions; index--) begin
            if (code > code_target) code[index] = 1'b0;
            if (index > 0) code[index - 1] = 1'b1;
        end
        return code;
    endfunction

    // Predict the outputs in a half period
    function automatic logic [OUTPUTS-1:0] expected_outputs(int stamp, logic [4:0] code_target);
        int   edge_number = stamp / 2;
        logic falling = stamp % 2;
        int   decisions = edge_number - SEARCH_EDGE;
        logic cal_out;
        logic az_out;
        logic cmp_en_out;
        logic drv_en_out;
        logic pass_en_out;
        logic ready_out;

        if (decisions < 0) decisions = 0;
        if (decisions > SEARCH_CYCLES) decisions = SEARCH_CYCLES;
        cal_out = edge_number < ENABLE_EDGE;
        cmp_en_out = edge_number < ENABLE_EDGE;
        az_out = (edge_number < SEARCH_EDGE) || ((edge_number < ENABLE_EDGE) && !falling);
        drv_en_out = edge_number >= ENABLE_EDGE;
        ready_out = edge_number >= READY_EDGE;

        // Raise pass_en half a period ahead of drv_en
        // The controller releases the pass gate pull-up on the falling edge
        // before the driver starts, so that the two never fight.
        pass_en_out = drv_en_out || ((edge_number == ENABLE_EDGE - 1) && falling);

        return {ready_out, search_code(decisions, code_target), pass_en_out, drv_en_out,
                cmp_en_out, az_out, cal_out};
    endfunction

    // Record output changes
    logic                recording = 1'b0;
    logic [OUTPUTS-1:0]  last_outputs;
    longint              first_edge_time;
    int                  change_count [OUTPUTS];
    int                  change_stamp [OUTPUTS][MAX_CHANGES];
    logic                change_value [OUTPUTS][MAX_CHANGES];

    function automatic int stamp_now();
        longint offset = $time - first_edge_time;
        if (offset < 0) return 1;
        if (offset % HALF) return -1;
        return 2 + int'(offset / HALF);
    endfunction

    always @(outputs) begin
        if (recording) begin
            for (int index = 0; index < OUTPUTS; index++) begin
                if (outputs[index] !== last_outputs[index]) begin
                    if (change_count[index] < MAX_CHANGES) begin
                        change_stamp[index][change_count[index]] = stamp_now();
                        change_value[index][change_count[index]] = outputs[index];
                    end
                    change_count[index]++;
                end
            end
            last_outputs = outputs;
        end
    end

    // Compare the changes of one output
    task automatic check_changes(int index);
        int   expected_stamp [MAX_CHANGES];
        logic expected_value [MAX_CHANGES];
        int   expected_count = 0;
        int   seen_count = change_count[index];
        logic [OUTPUTS-1:0] previous;
        logic [OUTPUTS-1:0] next;

        for (int stamp = 2; stamp <= LAST_STAMP; stamp++) begin
            previous = expected_outputs(stamp - 1, target);
            next = expected_outputs(stamp, target);
            if (previous[index] !== next[index]) begin
                expected_stamp[expected_count] = stamp;
                expected_value[expected_count] = next[index];
                expected_count++;
            end
        end

        if (seen_count > MAX_CHANGES) begin
            check(1'b0, $sformatf("%s changes %0d times", output_name(index), seen_count));
            seen_count = MAX_CHANGES;
        end

        for (int number = 0; number < expected_count || number < seen_count; number++) begin
            if (number >= seen_count)
                check(1'b0, $sformatf("%s does not go to %b at %s", output_name(index),
                                      expected_value[number], stamp_name(expected_stamp[number])));
            else if (number >= expected_count)
                check(1'b0, $sformatf("%s goes to %b at %s, no change expected", output_name(index),
                                      change_value[index][number], stamp_name(change_stamp[index][number])));
            else
                check(change_stamp[index][number] == expected_stamp[number]
                      && change_value[index][number] === expected_value[number],
                      $sformatf("%s goes to %b at %s, expected %b at %s", output_name(index),
                                change_value[index][number], stamp_name(change_stamp[index][number]),
                                expected_value[number], stamp_name(expected_stamp[number])));
        end
    endtask

    // Name the state shown in one clock period
    function automatic string phase_name(logic [OUTPUTS-1:0] first, logic [OUTPUTS-1:0] second);
        if (first === RESET_OUTPUTS && second === RESET_OUTPUTS)
            return "settle";
        if (first[3:0] === 4'b0111 && second[3:0] === 4'b0101 && first[10:5] === second[10:5]
            && !first[4] && !first[10])
            return "search";
        if (first === second && first[4:0] === 5'b11000 && !first[10])
            return "enable";
        if (first === second && first[4:0] === 5'b11000 && first[10])
            return "ready";
        return "unknown";
    endfunction

    function automatic string phase_run(string name, int length);
        return $sformatf("%s*%0d", name, length);
    endfunction

    // Assert reset off the clock edges and check the reset state
    task automatic assert_reset(string from);
        @(negedge clk);
        #(QUARTER + 3);
        rst_n = 1'b0;
        #1;
        check(outputs === RESET_OUTPUTS,
              $sformatf("outputs not reset as rst_n falls from %s:%s", from,
                        different_outputs(outputs, RESET_OUTPUTS)));
        repeat (3) @(posedge clk);
        #(QUARTER);
        check(outputs === RESET_OUTPUTS,
              $sformatf("outputs not held in reset from %s:%s", from,
                        different_outputs(outputs, RESET_OUTPUTS)));
    endtask

    // Release reset in either clock phase
    task automatic release_reset(logic in_high_phase);
        if (in_high_phase) @(posedge clk);
        else               @(negedge clk);
        #(QUARTER);
        first_edge_time = $time + (in_high_phase ? HALF + QUARTER : QUARTER);
        rst_n = 1'b1;
    endtask

    // Abort a calibration part way and reset again
    task automatic interrupt(int periods);
        release_reset(1'b0);
        repeat (periods) @(posedge clk);
        assert_reset($sformatf("edge %0d", periods));
    endtask

    // Run one calibration
    task automatic run_target(logic [4:0] code_target);
        logic [OUTPUTS-1:0] first;
        logic [OUTPUTS-1:0] second;
        string seen_phases = "";
        string expected_phases;
        string current = "";
        int    length = 0;
        logic  code_held = 1'b1;
        logic [4:0] held_code = 'x;

        target = code_target;
        target_failures = 0;
        assert_reset("the last calibration");
        interrupt(1 + code_target % (READY_EDGE + 1));

        // Release and record
        for (int index = 0; index < OUTPUTS; index++) change_count[index] = 0;
        release_reset(code_target[0]);
        last_outputs = outputs;
        recording = 1'b1;
        check(outputs === expected_outputs(1, code_target),
              $sformatf("outputs change as rst_n rises:%s",
                        different_outputs(outputs, expected_outputs(1, code_target))));

        // Sample each period
        for (int period = 1; period <= LAST_PERIOD; period++) begin
            #(first_edge_time + (period - 1) * PERIOD + QUARTER - $time);
            first = outputs;
            #(HALF);
            second = outputs;
            if (phase_name(first, second) != current) begin
                if (length > 0) seen_phases = {seen_phases, phase_run(current, length), " "};
                current = phase_name(first, second);
                length = 0;
            end
            length++;
            if (period == READY_EDGE) held_code = first[9:5];
            if (period >= READY_EDGE && (first[9:5] !== held_code || second[9:5] !== held_code))
                code_held = 1'b0;
        end
        seen_phases = {seen_phases, phase_run(current, length)};
        #(QUARTER / 2);
        recording = 1'b0;

        // Check the sequence, the code and the timing
        expected_phases = {phase_run("settle", SEARCH_EDGE - 1), " ",
                           phase_run("search", SEARCH_CYCLES), " ",
                           phase_run("enable", ENABLE_CYCLES + SOFT_START_CYCLES), " ",
                           phase_run("ready", HOLD_CYCLES)};
        check(seen_phases == expected_phases,
              $sformatf("states seen %s, expected %s", seen_phases, expected_phases));
        check(held_code === code_target, $sformatf("held code %05b at edge %0d", held_code, READY_EDGE));
        check(code_held, $sformatf("code not held for %0d periods after ready", HOLD_CYCLES));
        for (int index = 0; index < OUTPUTS; index++) check_changes(index);

        $display("target %05b: code %05b, states %s, %0d failed", code_target, trim,
                 seen_phases, target_failures);
    endtask

    initial begin
        $display("controller bench: %0d targets, ready expected at edge %0d", 32, READY_EDGE);
        repeat (2) @(posedge clk);

        for (int code = 0; code < 32; code++) run_target(5'(code));

        $display("%0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
