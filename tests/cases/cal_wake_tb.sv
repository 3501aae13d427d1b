// ===========================================================================
// cal_wake_tb.sv    Wake and power-down checks of lucsac_cal
// ===========================================================================

`timescale 1ns / 1ps

module cal_wake_tb;

    // -----------------------------------------------------------------------
    // Expected wake sequence, cycles after release
    // -----------------------------------------------------------------------

    // The first rising edge after PD falls or RST_N rises is cycle 0
    localparam int CAL_CYCLE   = 9;
    localparam int DONE_CYCLE  = 29;
    localparam int FIRINGS     = 20;
    localparam int WAKE_LIMIT  = 40;

    // -----------------------------------------------------------------------
    // Signals
    // -----------------------------------------------------------------------

    real        period       = 2.0;
    real        offset_steps = 0.0;

    logic       CLK  = 1'b0;
    logic       RST_N;
    logic       PD   = 1'b0;
    logic       DOUT = 1'b0;
    logic       CAL;
    logic       CAL_DONE;
    logic [3:0] TRIM_T;
    logic [3:0] TRIM_C;

    bit         clock_run     = 1'b1;
    bit         park_high     = 1'b0;
    bit         watch_unknown = 1'b0;

    int         failures       = 0;
    int         edges          = 0;
    int         release_edge   = 0;
    int         cal_rise_edge  = -1;
    int         cal_fall_edge  = -1;
    int         done_rise_edge = -1;
    int         cal_rises      = 0;
    int         firings        = 0;

    lucsac_cal dut (
        .CLK      (CLK),
        .RST_N    (RST_N),
        .CLR_N    (~PD),
        .DOUT     (DOUT),
        .CAL      (CAL),
        .CAL_DONE (CAL_DONE),
        .TRIM_T   (TRIM_T),
        .TRIM_C   (TRIM_C)
    );

    // -----------------------------------------------------------------------
    // Clock
    // -----------------------------------------------------------------------

    // Clearing clock_run stops CLK low at the end of a cycle, and park_high
    // holds it high after a rising edge until cleared.
    always begin
        wait (clock_run);
        CLK = 1'b1;
        #(period / 2.0);
        wait (!park_high);
        CLK = 1'b0;
        #(period / 2.0);
    end

    // -----------------------------------------------------------------------
    // Sense amplifier model
    // -----------------------------------------------------------------------

    function automatic logic latch_decision();
        real trim;
        if (unknown({TRIM_T, TRIM_C}))
            return 1'bx;
        trim = real'(TRIM_T) - real'(TRIM_C);
        return (offset_steps - trim) > 0.0;
    endfunction

    // DOUT settles 0.7 of a period after CLK falls, after the next rising
    // edge, as a firing near the flip point does at the slow corner. It
    // reflects the code set at the edge before the firing.
    always @(negedge CLK)
        DOUT <= #(0.7 * period) (PD ? 1'b0 : latch_decision());

    always @(posedge PD)
        DOUT = 1'b0;

    // -----------------------------------------------------------------------
    // Event monitors
    // -----------------------------------------------------------------------

    // CAL high before an edge marks a DOUT sample
    always @(posedge CLK) begin
        edges = edges + 1;
        if (CAL === 1'b1)
            firings = firings + 1;
    end

    always @(posedge CAL) begin
        cal_rise_edge = edges;
        cal_rises     = cal_rises + 1;
    end

    always @(negedge CAL)
        cal_fall_edge = edges;

    always @(posedge CAL_DONE)
        done_rise_edge = edges;

    // the edge that sets CAL_DONE is the clock gate's last
    always @(posedge dut.clock)
        check(CAL_DONE !== 1'b1,
              $sformatf("clock gate: the logic's clock ran with CAL_DONE high at %0.3f ns", $realtime));

    always @(posedge CLK) begin
        if (watch_unknown) begin
            check(!unknown({CAL, CAL_DONE, TRIM_T, TRIM_C}),
                  $sformatf("case 4: unknown output before the edge at %0.3f ns", $realtime));
            #0.1;
            check(!unknown({CAL, CAL_DONE, TRIM_T, TRIM_C}),
                  $sformatf("case 4: unknown output after the edge at %0.3f ns", $realtime - 0.1));
        end
    end

    // -----------------------------------------------------------------------
    // Checks
    // -----------------------------------------------------------------------

    // Reduction XOR is used because $isunknown on a concatenation gives
    // wrong answers in Icarus 13.
    function automatic bit unknown(input logic [9:0] value);
        return (^value) === 1'bx;
    endfunction

    task automatic check(input bit ok, input string message);
        if (!ok) begin
            failures = failures + 1;
            $display("FAIL %s", message);
        end
    endtask

    task automatic check_cleared(input string label, input string when);
        check(CAL === 1'b0,
              $sformatf("%s: CAL is %b %s", label, CAL, when));
        check(CAL_DONE === 1'b0,
              $sformatf("%s: CAL_DONE is %b %s", label, CAL_DONE, when));
        check(TRIM_T === 4'd0 && TRIM_C === 4'd0,
              $sformatf("%s: TRIM_T %b TRIM_C %b %s", label, TRIM_T, TRIM_C, when));
    endtask

    task automatic check_calibrated(input string label, input int trim_t, input int trim_c);
        check(CAL_DONE === 1'b1 && TRIM_T === 4'(trim_t) && TRIM_C === 4'(trim_c),
              $sformatf("%s: start state CAL_DONE %b TRIM_T %0d TRIM_C %0d, expected 1, %0d, %0d",
                        label, CAL_DONE, TRIM_T, TRIM_C, trim_t, trim_c));
    endtask

    function automatic int cycle_of(input int edge_count);
        return (edge_count < 0) ? -1 : edge_count - release_edge - 1;
    endfunction

    // Call at the moment PD falls or RST_N rises
    task automatic mark_release();
        release_edge   = edges;
        cal_rise_edge  = -1;
        cal_fall_edge  = -1;
        done_rise_edge = -1;
        cal_rises      = 0;
        firings        = 0;
    endtask

    task automatic expect_wake(input string label, input int trim_t, input int trim_c);
        logic [3:0] held_t;
        logic [3:0] held_c;

        wait (done_rise_edge >= 0 || edges - release_edge > WAKE_LIMIT);
        #0.1;

        $display("%s: CAL rose in cycle %0d, fell in cycle %0d, CAL_DONE rose in cycle %0d, %0d firings, TRIM_T %0d, TRIM_C %0d",
                 label, cycle_of(cal_rise_edge), cycle_of(cal_fall_edge),
                 cycle_of(done_rise_edge), firings, TRIM_T, TRIM_C);

        if (done_rise_edge < 0) begin
            check(1'b0, $sformatf("%s: CAL_DONE did not rise within %0d cycles (CAL_DONE %b, CAL rose %0d times)",
                                  label, WAKE_LIMIT, CAL_DONE, cal_rises));
            return;
        end

        // sequence
        check(cal_rises == 1,
              $sformatf("%s: CAL rose %0d times", label, cal_rises));
        check(cycle_of(cal_rise_edge) == CAL_CYCLE,
              $sformatf("%s: CAL rose in cycle %0d, expected %0d", label, cycle_of(cal_rise_edge), CAL_CYCLE));
        check(cycle_of(cal_fall_edge) == DONE_CYCLE,
              $sformatf("%s: CAL fell in cycle %0d, expected %0d", label, cycle_of(cal_fall_edge), DONE_CYCLE));
        check(cycle_of(done_rise_edge) == DONE_CYCLE,
              $sformatf("%s: CAL_DONE rose in cycle %0d, expected %0d", label, cycle_of(done_rise_edge), DONE_CYCLE));
        check(firings == FIRINGS,
              $sformatf("%s: %0d firings, expected %0d", label, firings, FIRINGS));

        // code
        check(TRIM_T === 4'(trim_t) && TRIM_C === 4'(trim_c),
              $sformatf("%s: TRIM_T %0d TRIM_C %0d for offset %0.2f, expected %0d and %0d",
                        label, TRIM_T, TRIM_C, offset_steps, trim_t, trim_c));

        // hold after the search
        held_t = TRIM_T;
        held_c = TRIM_C;
        repeat (4) @(posedge CLK);
        #0.1;
        check(CAL === 1'b0 && CAL_DONE === 1'b1 && TRIM_T === held_t && TRIM_C === held_c,
              $sformatf("%s: result not held, CAL %b CAL_DONE %b TRIM_T %0d TRIM_C %0d",
                        label, CAL, CAL_DONE, TRIM_T, TRIM_C));
    endtask

    // -----------------------------------------------------------------------
    // Case 1, wake with the clock running
    // -----------------------------------------------------------------------

    task automatic wake_running(input real offset, input int trim_t, input int trim_c,
                                input real fall_phase);
        string label;
        label = $sformatf("case 1 offset %0.2f, %0.1f ns clock, PD falls %0.2f cycle after an edge",
                          offset, period, fall_phase);

        @(posedge CLK);
        #(period * 0.3);
        PD = 1'b1;
        #0.1;
        check_cleared(label, "just after PD rose");

        offset_steps = offset;
        repeat (5) @(posedge CLK);
        #(period * fall_phase);
        check_cleared(label, "after five edges with PD high");

        PD = 1'b0;
        mark_release();
        expect_wake(label, trim_t, trim_c);
    endtask

    // -----------------------------------------------------------------------
    // Case 2, power-down with the clock stopped
    // -----------------------------------------------------------------------

    task automatic wake_stopped(input real offset, input int trim_t, input int trim_c,
                                input bit stop_high, input int old_t, input int old_c);
        string label;
        int    sleep_edge;
        if (stop_high)
            label = $sformatf("case 2 offset %0.2f, CLK stopped high", offset);
        else
            label = $sformatf("case 2 offset %0.2f, CLK stopped low", offset);

        check_calibrated(label, old_t, old_c);

        // stop the clock
        if (stop_high) begin
            @(posedge CLK);
            park_high = 1'b1;
        end else begin
            @(negedge CLK);
            clock_run = 1'b0;
        end
        #(period * 2.0);
        sleep_edge = edges;

        // sleep
        PD = 1'b1;
        #0.1;
        check_cleared(label, "just after PD rose with CLK stopped");
        offset_steps = offset;
        #50.0;
        check_cleared(label, "after 50 ns of power-down with CLK stopped");

        PD = 1'b0;
        mark_release();
        #5.0;
        check_cleared(label, "after PD fell, before CLK restarted");
        check(edges == sleep_edge,
              $sformatf("%s: %0d clock edges during the stop", label, edges - sleep_edge));

        // restart
        if (stop_high)
            park_high = 1'b0;
        else
            clock_run = 1'b1;
        expect_wake(label, trim_t, trim_c);
    endtask

    // -----------------------------------------------------------------------
    // Case 3, power-down pulse shorter than one cycle
    // -----------------------------------------------------------------------

    task automatic wake_pulse(input real offset, input int trim_t, input int trim_c,
                              input real start, input real width,
                              input int old_t, input int old_c);
        string label;
        label = $sformatf("case 3 offset %0.2f, PD from %0.2f to %0.2f cycle after an edge",
                          offset, start, start + width);

        check_calibrated(label, old_t, old_c);

        @(posedge CLK);
        #(period * start);
        PD = 1'b1;
        offset_steps = offset;
        #(period * width / 2.0);
        check_cleared(label, "in the PD pulse");
        #(period * width / 2.0);

        PD = 1'b0;
        mark_release();
        expect_wake(label, trim_t, trim_c);
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    initial begin
        // case 4, reset from an unknown state
        offset_steps = 5.3;
        #0.5;
        RST_N = 1'b0;
        #0.1;
        watch_unknown = 1'b1;
        check_cleared("case 4 power-up reset", "with RST_N low");
        repeat (3) @(posedge CLK);
        #(period * 0.3);
        RST_N = 1'b1;
        mark_release();
        expect_wake("case 4 power-up reset, offset 5.30", 5, 0);

        // case 1
        wake_running( 7.4,  7,  0, 0.3);
        wake_running(-3.6,  0,  3, 0.7);
        wake_running( 0.6,  0,  0, 0.3);
        wake_running(-0.4,  0,  0, 0.9);
        wake_running(12.9, 12,  0, 0.5);
        wake_running(-15.5, 0, 15, 0.3);
        period = 4.0;
        wake_running(-9.2,  0,  9, 0.6);
        wake_running( 2.5,  2,  0, 0.2);
        period = 2.0;

        // case 2
        wake_running( 7.4,  7,  0, 0.3);
        wake_stopped(-3.6,  0,  3, 1'b0, 7, 0);
        wake_stopped( 5.3,  5,  0, 1'b1, 0, 3);
        wake_stopped(-0.7,  0,  0, 1'b0, 5, 0);

        // case 3
        wake_running(11.2, 11,  0, 0.3);
        wake_pulse(-6.8,  0,  6, 0.55, 0.30,  11, 0);
        wake_pulse( 3.3,  3,  0, 0.60, 0.025, 0,  6);
        wake_pulse(-13.1, 0, 13, 0.80, 0.40,  3,  0);
        wake_pulse( 0.3,  0,  0, 0.10, 0.50,  0, 13);

        // case 4, reset in the middle of a search
        wake_running(4.6, 4, 0, 0.3);
        offset_steps = -8.9;
        PD = 1'b1;
        #(period * 1.3);
        PD = 1'b0;
        repeat (16) @(posedge CLK);
        #(period * 0.4);
        check(CAL === 1'b1, $sformatf("case 4 reset in search: CAL is %b before the reset", CAL));
        RST_N = 1'b0;
        #0.1;
        check_cleared("case 4 reset in search", "with RST_N low");
        repeat (2) @(posedge CLK);
        #(period * 0.3);
        RST_N = 1'b1;
        mark_release();
        expect_wake("case 4 reset in search, offset -8.90", 0, 8);

        $display("cal_wake_tb: %0d failures", failures);
        if (failures != 0)
            $fatal(1);
        $finish;
    end

    initial begin
        #20000.0;
        failures = failures + 1;
        $display("FAIL bench timeout at %0.3f ns", $realtime);
        $display("cal_wake_tb: %0d failures", failures);
        $fatal(1);
    end

endmodule
