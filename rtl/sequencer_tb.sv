`timescale 1ns/1ps

module sequencer_tb;

    localparam real PERIOD = 31250.0;
    localparam real HALF = PERIOD / 2.0;

    // a run that is still going after this many clock cycles has hung
    localparam int MAX_CYCLES = 3000;

    localparam int FORCE_HALVES = 14;
    localparam int FRAME_HALVES = 16;

    localparam real A = 0.25;
    localparam real VO = 1.0;
    localparam real SHIFT = 0.018;
    localparam real VM_START = -0.1;

    // settled Vm against x·Vo, and the test-mode shift against SHIFT
    localparam real VM_TOLERANCE = 1e-4;
    localparam real SHIFT_TOLERANCE = 1e-4;

    // request codes {force_n, force_p, sample, hold}
    localparam logic [3:0] HOLD = 4'b0001;
    localparam logic [3:0] SAMPLE = 4'b0010;
    localparam logic [3:0] FORCE_P = 4'b0100;
    localparam logic [3:0] FORCE_N = 4'b1000;

    // check groups
    localparam int ONE_HOT = 0;
    localparam int SEQUENCE = 1;
    localparam int PHASE = 2;
    localparam int FRAME = 3;
    localparam int BOUNDARY = 4;
    localparam int RESET = 5;
    localparam int LOOP = 6;
    localparam int GROUPS = 7;

    logic clk = 1'b0;
    logic rst_n;
    logic test = 1'b0;
    logic pol = 1'b0;
    logic hold, sample, force_p, force_n;
    logic [3:0] request;
    real x = 0.0;
    real vm;

    int checks [GROUPS];
    int failed [GROUPS];
    int failures = 0;
    int cycles = 0;

    sequencer dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .test    (test),
        .pol     (pol),
        .hold    (hold),
        .sample  (sample),
        .force_p (force_p),
        .force_n (force_n)
    );

    loop_model #(
        .A        (A),
        .LEAK     (0.0),
        .E        (0.0),
        .VO       (VO),
        .SHIFT    (SHIFT),
        .VM_START (VM_START)
    ) loop (
        .hold    (hold),
        .sample  (sample),
        .force_p (force_p),
        .force_n (force_n),
        .x       (x),
        .vm      (vm)
    );

    assign request = {force_n, force_p, sample, hold};

    always #(HALF) clk = ~clk;

    function automatic string group_name(input int group);
        case (group)
            ONE_HOT:  return "one-hot request";
            SEQUENCE: return "request sequence";
            PHASE:    return "HOLD high, SAMPLE low";
            FRAME:    return "test frame";
            BOUNDARY: return "TEST and POL at boundaries";
            RESET:    return "reset";
            LOOP:     return "loop model";
            default:  return "unknown";
        endcase
    endfunction

    function automatic void check(input int group, input logic ok, input string what);
        checks[group] = checks[group] + 1;
        if (ok !== 1'b1) begin
            failed[group] = failed[group] + 1;
            failures = failures + 1;
            $display("%0.1f us: %s failed: %s", $realtime / 1000.0, group_name(group), what);
        end
    endfunction

    function automatic logic [3:0] force_request(input logic positive);
        return positive ? FORCE_P : FORCE_N;
    endfunction

    function automatic string request_name(input logic [3:0] code);
        case (code)
            HOLD:    return "HOLD";
            SAMPLE:  return "SAMPLE";
            FORCE_P: return "FORCE_P";
            FORCE_N: return "FORCE_N";
            default: return $sformatf("%b", code);
        endcase
    endfunction

    function automatic logic near(input real value, input real target, input real tolerance);
        return (value - target <= tolerance) && (target - value <= tolerance);
    endfunction

    // a hung run is an error of the bench, not a failed check
    always @(posedge clk) begin
        cycles = cycles + 1;
        if (cycles > MAX_CYCLES) begin
            $display("error: no end after %0d clock cycles", MAX_CYCLES);
            $fatal(1);
        end
    end

    // Reference sequence, written from the frame rules alone. Reset gives HOLD at once
    // and is taken away on a falling edge, the first cycle after it is a normal one,
    // and TEST and POL are read at the rising edge that ends a cycle or a frame.
    logic [3:0] expected = HOLD;
    logic       released = 1'b0;
    logic       started = 1'b0;
    logic       in_frame = 1'b0;
    logic       frame_positive = 1'b0;
    int         frame_half = 0;

    always @(posedge clk or negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            released = 1'b0;
            started = 1'b0;
            in_frame = 1'b0;
            frame_half = 0;
            expected = HOLD;
        end else if (!clk) begin
            if (!released)
                released = 1'b1;
            else if (in_frame) begin
                frame_half = frame_half + 1;
                expected = frame_half < FORCE_HALVES ? force_request(frame_positive) : SAMPLE;
            end else if (started)
                expected = SAMPLE;
        end else if (released) begin
            if (in_frame && frame_half < FRAME_HALVES - 1) begin
                frame_half = frame_half + 1;
                expected = frame_half < FORCE_HALVES ? force_request(frame_positive) : HOLD;
            end else begin
                in_frame = started && test;
                frame_positive = pol;
                frame_half = 0;
                expected = in_frame ? force_request(pol) : HOLD;
                started = 1'b1;
            end
        end
    end

    // requests in the middle and at the end of every half period
    logic [3:0] middle_request;

    task automatic compare(input string where);
        check(ONE_HOT, (^request !== 1'bx) && $countones(request) == 1,
              $sformatf("%s of a half period: requests %b", where, request));
        check(SEQUENCE, request === expected,
              $sformatf("%s of a half period: %s, expected %s", where, request_name(request),
                        request_name(expected)));
        if (released && started && !in_frame)
            check(PHASE, request === (clk ? HOLD : SAMPLE),
                  $sformatf("%s of the clock's %s half: %s", where, clk ? "high" : "low",
                            request_name(request)));
    endtask

    initial begin
        forever begin
            #(HALF / 2.0);
            compare("middle");
            middle_request = request;
            #(HALF / 2.0 - 1.0);
            compare("end");
            if (rst_n)
                check(SEQUENCE, request === middle_request,
                      $sformatf("request changed within a half period, %s to %s",
                                request_name(middle_request), request_name(request)));
            #1.0;
        end
    end

    // Frame monitor on the outputs alone: every run of FORCE starts at a rising edge,
    // keeps one polarity for 14 half periods and is followed by HOLD, then SAMPLE.
    int         force_run = 0;
    logic [3:0] run_request;
    logic       run_polarity;
    int         frames_seen = 0;
    int         after_frame = 0;
    logic       reset_in_run = 1'b0;

    always @(negedge rst_n) begin
        if (force_run > 0)
            reset_in_run = 1'b1;
    end

    initial begin
        forever begin
            #(HALF / 2.0);
            if (request === FORCE_P || request === FORCE_N) begin
                if (force_run == 0) begin
                    check(FRAME, clk === 1'b1, "FORCE started in the clock's low half");
                    check(FRAME, after_frame == 0, "FORCE started before the last frame's SAMPLE");
                    check(BOUNDARY, request === force_request(run_polarity),
                          $sformatf("frame of %s after POL = %b at its boundary", request_name(request),
                                    run_polarity));
                    run_request = request;
                end else
                    check(FRAME, request === run_request,
                          $sformatf("%s within a frame of %s", request_name(request), request_name(run_request)));
                force_run = force_run + 1;
            end else begin
                if (force_run > 0 && !reset_in_run) begin
                    check(FRAME, force_run == FORCE_HALVES,
                          $sformatf("%0d half periods of FORCE", force_run));
                    frames_seen = frames_seen + 1;
                    after_frame = 1;
                end
                if (force_run > 0 && reset_in_run) begin
                    check(RESET, request === HOLD, "no HOLD after a reset during FORCE");
                    after_frame = 0;
                end

                if (after_frame == 1) begin
                    check(FRAME, request === HOLD && clk === 1'b1,
                          $sformatf("%s in the %s half after FORCE", request_name(request), clk ? "high" : "low"));
                    after_frame = 2;
                end else if (after_frame == 2) begin
                    check(FRAME, request === SAMPLE && clk === 1'b0,
                          $sformatf("%s in the %s half after HOLD", request_name(request), clk ? "high" : "low"));
                    after_frame = 0;
                end
                force_run = 0;
                reset_in_run = 1'b0;
            end
            #(HALF / 2.0);
        end
    end

    // POL as the boundary saw it, for the frame monitor
    always @(posedge clk)
        run_polarity <= pol;

    // stimulus helpers, every input change away from the clock edges
    task automatic cycles_wait(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic to_high_half(input real offset);
        @(posedge clk);
        #(offset);
    endtask

    task automatic to_low_half(input real offset);
        @(negedge clk);
        #(offset);
    endtask

    // waits for the rising edge that starts the next frame, at most two frames on
    task automatic frame_start();
        logic [3:0] previous;
        int edges;
        edges = 0;
        do begin
            @(posedge clk);
            previous = request;
            #(1.0);
            edges = edges + 1;
        end while (!((force_p || force_n) && !(previous[2] || previous[3])) && edges <= FRAME_HALVES);
        if (!(force_p || force_n)) begin
            $display("error: no test frame started within two frames");
            $fatal(1);
        end
    endtask

    // checks the half periods of the running frame from first to last, one per edge
    task automatic expect_frame(input int first, input int last, input logic positive, input string what);
        logic [3:0] wanted;
        for (int half = first; half <= last; half++) begin
            @(clk);
            #(1.0);
            if (half < FORCE_HALVES)
                wanted = force_request(positive);
            else
                wanted = half % 2 ? SAMPLE : HOLD;
            check(BOUNDARY, request === wanted,
                  $sformatf("%s in half period %0d %s", request_name(request), half, what));
        end
    endtask

    task automatic settle_vm(input real position, input int count, input string what);
        x = position;
        cycles_wait(count);
        #(HALF / 2.0);
        check(LOOP, near(vm, position * VO, VM_TOLERANCE),
              $sformatf("%s: Vm %.6f V for x = %.3f", what, vm, position));
    endtask

    real vm_before;
    real vm_normal;
    real shift;
    int  edge_count;

    initial begin
        for (int group = 0; group < GROUPS; group++) begin
            checks[group] = 0;
            failed[group] = 0;
        end

        // reset with the clock running
        #(1.0);
        rst_n = 1'b0;
        #(3.0 * PERIOD + 4999.0);
        check(RESET, request === HOLD, $sformatf("%s during reset", request_name(request)));
        rst_n = 1'b1;

        // first SAMPLE within two cycles of the release
        edge_count = 0;
        while (!sample && edge_count < 4) begin
            @(clk);
            #(1.0);
            edge_count = edge_count + 1;
        end
        check(RESET, sample === 1'b1, "no SAMPLE within two cycles of the release");

        // one bridge update per SAMPLE
        x = 0.25;
        to_high_half(1000.0);
        vm_before = vm;
        @(negedge clk);
        #(HALF / 2.0);
        check(LOOP, near(vm, vm_before, 1e-12), "Vm moved before the end of SAMPLE");
        @(posedge clk);
        #(1.0);
        check(LOOP, near(vm, vm_before + A * (x * VO - vm_before), 1e-9),
              $sformatf("one update from %.6f V gave %.6f V", vm_before, vm));

        // Vm follows x
        settle_vm(0.25, 50, "x = +0.25");
        settle_vm(-0.25, 60, "x = -0.25");
        settle_vm(0.0, 60, "x = 0");
        settle_vm(0.1, 60, "x = +0.1");
        vm_normal = vm;

        // TEST raised in a HOLD half waits for the next rising edge
        to_high_half(2000.0);
        pol = 1'b1;
        test = 1'b1;
        @(negedge clk);
        #(1.0);
        check(BOUNDARY, request === SAMPLE, $sformatf("%s after TEST rose in HOLD", request_name(request)));
        @(posedge clk);
        #(1.0);
        check(BOUNDARY, request === FORCE_P, $sformatf("%s at the boundary after TEST rose", request_name(request)));

        // TEST and POL low across two rising edges within a frame change nothing
        to_low_half(3000.0);
        test = 1'b0;
        pol = 1'b0;
        expect_frame(2, 4, 1'b1, "with TEST and POL low");
        #(2000.0);
        test = 1'b1;
        pol = 1'b1;
        expect_frame(5, FRAME_HALVES - 1, 1'b1, "after TEST and POL rose again");
        frame_start();
        check(BOUNDARY, request === FORCE_P, $sformatf("%s in the next frame", request_name(request)));

        // POL = 1 shifts Vm up
        repeat (30) frame_start();
        #(HALF / 2.0);
        shift = vm - vm_normal;
        check(LOOP, near(shift, SHIFT, SHIFT_TOLERANCE),
              $sformatf("shift %.3f mV with POL = 1, expected %+.3f mV", shift * 1e3, SHIFT * 1e3));

        // POL changed mid-frame waits for the boundary
        to_high_half(4000.0);
        cycles_wait(2);
        #(500.0);
        pol = 1'b0;
        expect_frame(7, FRAME_HALVES - 1, 1'b1, "after POL fell");
        frame_start();
        check(BOUNDARY, request === FORCE_N, $sformatf("%s in the frame after POL fell", request_name(request)));

        // POL = 0 shifts Vm down
        repeat (30) frame_start();
        #(HALF / 2.0);
        shift = vm - vm_normal;
        check(LOOP, near(shift, -SHIFT, SHIFT_TOLERANCE),
              $sformatf("shift %.3f mV with POL = 0, expected %+.3f mV", shift * 1e3, -SHIFT * 1e3));

        // TEST falling in the fourth cycle of a frame lets the frame finish
        cycles_wait(3);
        #(7000.0);
        test = 1'b0;
        expect_frame(7, FRAME_HALVES + 1, 1'b0, "after TEST fell");
        settle_vm(0.1, 60, "back to normal operation");

        // reset during FORCE_P in a high half
        pol = 1'b1;
        test = 1'b1;
        frame_start();
        cycles_wait(2);
        #(6000.0);
        rst_n = 1'b0;
        #(1.0);
        check(RESET, request === HOLD, $sformatf("%s 1 ns after reset in a FORCE_P high half", request_name(request)));
        cycles_wait(2);
        #(3000.0);
        rst_n = 1'b1;

        // with TEST still high the first cycle is a normal one, then a whole frame
        @(posedge clk);
        #(1.0);
        check(RESET, request === HOLD, $sformatf("%s at the first rising edge after reset", request_name(request)));
        @(negedge clk);
        #(1.0);
        check(RESET, request === SAMPLE, $sformatf("%s in the first low half after reset", request_name(request)));
        @(posedge clk);
        #(1.0);
        check(RESET, request === FORCE_P, $sformatf("%s at the boundary after the first cycle", request_name(request)));

        // reset during FORCE_N in a low half
        to_low_half(1000.0);
        pol = 1'b0;
        frame_start();
        check(FRAME, request === FORCE_N, $sformatf("%s in the frame after POL fell", request_name(request)));
        to_low_half(9000.0);
        rst_n = 1'b0;
        #(1.0);
        check(RESET, request === HOLD, $sformatf("%s 1 ns after reset in a FORCE_N low half", request_name(request)));
        test = 1'b0;
        #(PERIOD);
        rst_n = 1'b1;
        settle_vm(-0.2, 60, "after the reset during FORCE_N");

        // reset in a SAMPLE half
        to_low_half(4000.0);
        rst_n = 1'b0;
        #(1.0);
        check(RESET, request === HOLD, $sformatf("%s 1 ns after reset in a SAMPLE half", request_name(request)));
        #(PERIOD);
        rst_n = 1'b1;
        cycles_wait(4);

        // the record itself
        check(FRAME, frames_seen >= 60, $sformatf("%0d whole test frames seen", frames_seen));
        check(SEQUENCE, checks[SEQUENCE] > 2000, $sformatf("%0d sequence comparisons", checks[SEQUENCE]));

        for (int group = 0; group < GROUPS; group++)
            $display("%s: %0d of %0d checks failed", group_name(group), failed[group], checks[group]);
        $display("clock cycles: %0d", cycles);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
