`timescale 1ns / 1ps

module sar_tb;
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       cmp;
    logic [6:0] code;
    logic       cal, clear, done, railed;
    int         best;
    int         failures = 0;
    int         checks = 0;
    int         cycles;

    qshift_sar dut (.*);

    always #50 clk = ~clk;

    // stand-in for the analog path: line late below and at the best code
    assign cmp = cal && (int'(code) <= best);

    task automatic search(input int target);
        best = target;
        start = 1'b1;
        cycles = 0;
        while (!done && cycles < 400) begin
            @(posedge clk);
            cycles++;
        end
        #1;
        checks++;
        if (!done || code != 7'(target) || cycles != 7 * 32 + 8 + 1 ||
            railed != (target == 0 || target == 127)) begin
            failures++;
            $display("miss: best %0d searched %0d done %0b railed %0b after %0d cycles",
                     target, code, done, railed, cycles);
        end
        start = 1'b0;
        repeat (2) @(posedge clk);
    endtask

    initial begin
        #2 rst_n = 1'b0;
        #1;
        // reduction xor, because this Icarus misreads $isunknown of a concatenation
        if ((^{code, cal, clear, done, railed}) === 1'bx) begin
            $display("unknown output in reset: %b %b %b %b %b", code, cal, clear, done, railed);
            failures++;
        end
        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        for (int target = 0; target < 128; target++)
            search(target);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // clear covers the first two cycles of every step
    always @(posedge clk)
        if (cal && dut.cycle < 2 && !clear) begin
            $display("clear missing in cycle %0d", dut.cycle);
            failures++;
        end
endmodule
