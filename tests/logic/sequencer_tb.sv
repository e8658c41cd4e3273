// Sequencer self-checking testbench

`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD = 147.5;
    localparam real HIGH = 73.75;
    localparam real SETTLE = 4.0;
    localparam integer MAX_EVENTS = 8;

    // READY edge offsets within a cycle
    localparam real MID_HIGH = 30.0;
    localparam real BEFORE_FALL = HIGH - 1.0;
    localparam real AFTER_FALL = HIGH + 1.0;
    localparam real MID_LOW = 110.0;

    localparam integer CMP_RISE = 0;
    localparam integer CMP_FALL = 1;
    localparam integer READY_RISE = 2;
    localparam integer READY_FALL = 3;

    logic cmp;
    logic ready;
    logic [3:0] ncyc;
    wire arm;

    sequencer dut (
        .cmp(cmp),
        .ready(ready),
        .ncyc(ncyc),
        .arm(arm)
    );

    integer seed = 678;
    integer code;
    integer seen;
    logic expected;
    integer checks = 0;
    integer failures = 0;
    integer glitches = 0;

    real event_time [0:MAX_EVENTS-1];
    integer event_action [0:MAX_EVENTS-1];
    integer event_count;
    real cycle_start = 0.0;

    // Count every falling edge that the sequencer can see, glitches included: a short
    // low pulse on CMP is a real edge at the flip-flops, so the model takes it as a cycle.
    task automatic model_edge;
        if (ready === 1'b1) begin
            seen = seen + 1;
            if (seen == code + 1) begin
                expected = 1'b1;
                seen = 0;
            end else begin
                expected = 1'b0;
            end
        end
    endtask

    task automatic model_reset;
        seen = 0;
        expected = 1'b0;
    endtask

    task automatic check;
        checks = checks + 1;
        if (arm !== expected) begin
            failures = failures + 1;
            if (failures <= 20)
                $display("mismatch at %0.2f ns: NCYC = %0d, READY = %b, ARM = %b, expected %b",
                         $realtime, code, ready, arm, expected);
        end
    endtask

    // Collect the events of one cycle in time order
    task automatic add_event(input real offset, input integer action);
        integer slot;
        slot = event_count;
        while (slot > 0 && event_time[slot-1] > offset) begin
            event_time[slot] = event_time[slot-1];
            event_action[slot] = event_action[slot-1];
            slot = slot - 1;
        end
        event_time[slot] = offset;
        event_action[slot] = action;
        event_count = event_count + 1;
    endtask

    task automatic apply(input integer action);
        case (action)
            CMP_RISE: cmp = 1'b1;
            CMP_FALL: begin
                cmp = 1'b0;
                model_edge();
            end
            READY_RISE: ready = 1'b1;
            READY_FALL: begin
                ready = 1'b0;
                model_reset();
            end
        endcase
    endtask

    // Play one CMP cycle, with a glitch now and then, and a READY edge if asked
    task automatic cycle(input integer ready_action, input real ready_offset);
        integer draw;
        integer index;
        real next_time;
        real gap;

        event_count = 0;
        draw = $unsigned($random(seed)) % 24;

        // Place the glitch offsets on a quarter of a nanosecond, so that none meets a READY edge
        if (draw == 0) begin
            // ring too small to release CMP, no fall this cycle
            add_event(0.0, CMP_RISE);
        end else if (draw <= 3) begin
            // late release, a low pulse of 7 ns inside the high phase
            index = 1 + $unsigned($random(seed)) % 60;
            add_event(0.0, CMP_RISE);
            add_event(index + 0.25, CMP_FALL);
            add_event(index + 7.25, CMP_RISE);
            add_event(HIGH, CMP_FALL);
            glitches = glitches + 1;
        end else if (draw == 4) begin
            // bounce, a second fall 7 ns after the real one
            add_event(0.0, CMP_RISE);
            add_event(HIGH, CMP_FALL);
            add_event(HIGH + 3.0, CMP_RISE);
            add_event(HIGH + 7.0, CMP_FALL);
            glitches = glitches + 1;
        end else begin
            add_event(0.0, CMP_RISE);
            add_event(HIGH, CMP_FALL);
        end
        if (ready_action >= 0)
            add_event(ready_offset, ready_action);

        for (index = 0; index < event_count; index = index + 1) begin
            #(cycle_start + event_time[index] - $realtime);
            apply(event_action[index]);
            next_time = (index + 1 < event_count) ? event_time[index+1] : PERIOD;
            gap = next_time - event_time[index];
            if (gap >= SETTLE) begin
                #(SETTLE);
                check();
            end
        end
        #(cycle_start + PERIOD - $realtime);
        cycle_start = cycle_start + PERIOD;
    endtask

    task automatic cycles(input integer count);
        repeat (count) cycle(-1, 0.0);
    endtask

    function automatic real offset_of(input integer choice);
        case (choice % 4)
            0: offset_of = MID_LOW;
            1: offset_of = BEFORE_FALL;
            2: offset_of = AFTER_FALL;
            default: offset_of = MID_HIGH;
        endcase
    endfunction

    // Set the code while READY is low, then release it at the given point of a cycle
    task automatic start(input integer new_code, input integer choice);
        code = new_code;
        ncyc = new_code[3:0];
        cycle(READY_RISE, offset_of(choice));
    endtask

    task automatic stop(input integer choice);
        cycle(READY_FALL, offset_of(choice));
    endtask

    integer run;
    integer length;

    initial begin
        cmp = 1'b1;
        ready = 1'b0;
        code = 0;
        ncyc = 4'd0;
        model_reset();
        #(PERIOD);
        cycle_start = PERIOD;

        // Run every code, with READY dropped once mid-count
        $display("sequencer_tb: every NCYC code");
        for (run = 0; run < 16; run = run + 1) begin
            start(run, run);
            cycles(1 + $unsigned($random(seed)) % (2 * run + 2));
            stop(run + 1);
            cycles(1);
            start(run, run + 2);
            cycles(3 * (run + 1) + 2);
            stop(run + 3);
            cycles(1);
        end

        // Drop and return READY at random codes, lengths and points of a cycle
        $display("sequencer_tb: random READY edges");
        for (run = 0; run < 200; run = run + 1) begin
            start($unsigned($random(seed)) % 16, $unsigned($random(seed)) % 4);
            length = $unsigned($random(seed)) % (2 * (code + 1) + 3);
            cycles(length);
            stop($unsigned($random(seed)) % 4);
            cycles($unsigned($random(seed)) % 2);
        end

        $display("sequencer_tb: %0d glitches", glitches);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
