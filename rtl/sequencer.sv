// Drain sequencer

module sequencer (
    input  logic       cmp,
    input  logic       ready,
    input  logic [3:0] ncyc,
    output logic       arm
);

    logic [3:0] count;
    logic [3:0] count_next;

    // restart the count after an armed cycle
    assign count_next = arm ? 4'd0 : count + 4'd1;

    // step on the recovery edge, the falling edge of cmp
    always_ff @(negedge cmp or negedge ready) begin
        // Reset the count to all ones, so that the first edge after READY counts
        // as zero and the first period is NCYC+1 edges long like every other.
        if (!ready) begin
            count <= 4'hf;
            arm   <= 1'b0;
        end else begin
            count <= count_next;
            arm   <= (count_next >= ncyc);
        end
    end

endmodule
