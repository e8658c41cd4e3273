// Sequencer reset from unknown state

`timescale 1ns / 1ps

module sequencer_reset_tb;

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

    integer checks = 0;
    integer unknown = 0;

    // Count every output bit that is X or Z at a check point
    task automatic check(input string step);
        checks = checks + 1;
        if (arm !== 1'b0 && arm !== 1'b1) begin
            unknown = unknown + 1;
            $display("unknown ARM = %b at %0.1f ns, %s", arm, $realtime, step);
        end
    endtask

    integer edge_count;

    initial begin
        // Start with every input unknown
        cmp = 1'bx;
        ready = 1'bx;
        ncyc = 4'bx;
        #20;

        // Hold READY low while CMP and NCYC stay unknown
        $display("sequencer_reset_tb: READY low, CMP and NCYC unknown");
        ready = 1'b0;
        #10 check("READY low");
        repeat (3) begin
            cmp = 1'b0;
            #10 check("CMP low, READY low");
            cmp = 1'bx;
            #10 check("CMP unknown, READY low");
            cmp = 1'b1;
            #10 check("CMP high, READY low");
        end

        // Release READY with a known code and count some cycles
        $display("sequencer_reset_tb: READY high, NCYC = 2");
        ncyc = 4'd2;
        #10 check("NCYC known, READY low");
        ready = 1'b1;
        #10 check("READY high");
        for (edge_count = 0; edge_count < 8; edge_count = edge_count + 1) begin
            cmp = 1'b0;
            #10 check("after a falling edge");
            cmp = 1'b1;
            #10 check("after a rising edge");
        end

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
