`timescale 1ns / 1ps
`default_nettype none

module scanner_tb;

    reg clock = 1'b0;
    reg reset = 1'b0;
    reg start = 1'b0;
    wire [7:0] select_n;
    wire park_n;
    integer errors = 0;
    integer stage;

    scanner dut (
        .clock(clock),
        .reset(reset),
        .start(start),
        .select_n(select_n),
        .park_n(park_n)
    );

    always #5 clock = ~clock;

    // stage -1 means that no stage holds the token
    task expect_stage(input integer expected, input [8*40-1:0] step);
        reg [7:0] wanted;
        reg wanted_park_n;
        begin
            wanted = 8'hff;
            if (expected >= 0)
                wanted[expected] = 1'b0;
            if (select_n !== wanted) begin
                errors = errors + 1;
                $display("error at %0t ns, %0s: select_n %b, expected %b", $time, step, select_n, wanted);
            end

            // parked exactly when no select is low
            wanted_park_n = (wanted != 8'hff);
            if (park_n !== wanted_park_n) begin
                errors = errors + 1;
                $display("error at %0t ns, %0s: park_n %b, expected %b", $time, step, park_n, wanted_park_n);
            end
        end
    endtask

    // inputs change on the falling edge, away from the sampling edge
    task cycle;
        begin
            @(posedge clock);
            #1;
        end
    endtask

    task cycle_with_start;
        begin
            @(negedge clock) start = 1'b1;
            cycle;
            @(negedge clock) start = 1'b0;
        end
    endtask

    initial begin
        // reset before the first clock edge
        $timeformat(-9, 0, "", 0);
        #1 reset = 1'b1;
        #1;
        expect_stage(-1, "reset asserted");
        @(negedge clock) reset = 1'b0;
        repeat (3) begin
            cycle;
            expect_stage(-1, "idle after reset");
        end

        // one full scan
        cycle_with_start;
        expect_stage(0, "start");
        for (stage = 1; stage < 8; stage = stage + 1) begin
            cycle;
            expect_stage(stage, "scan");
        end
        cycle;
        expect_stage(-1, "token left stage 7");
        repeat (3) begin
            cycle;
            expect_stage(-1, "idle after scan");
        end

        // start during a scan
        cycle_with_start;
        repeat (4) cycle;
        expect_stage(4, "scan before restart");
        cycle_with_start;
        expect_stage(0, "restart");
        for (stage = 1; stage < 8; stage = stage + 1) begin
            cycle;
            expect_stage(stage, "scan after restart");
        end
        cycle;
        expect_stage(-1, "token left after restart");

        // start held for two edges
        @(negedge clock) start = 1'b1;
        cycle;
        cycle;
        expect_stage(0, "start held");
        @(negedge clock) start = 1'b0;
        cycle;
        expect_stage(1, "release of start");

        // reset in the middle of a scan, between clock edges
        repeat (4) cycle;
        expect_stage(5, "scan before reset");
        @(negedge clock) reset = 1'b1;
        #1;
        expect_stage(-1, "reset between edges");
        @(negedge clock) reset = 1'b0;
        repeat (9) begin
            cycle;
            expect_stage(-1, "idle after reset");
        end

        // reset wins over start
        @(negedge clock) begin
            reset = 1'b1;
            start = 1'b1;
        end
        cycle;
        expect_stage(-1, "reset with start");
        @(negedge clock) begin
            reset = 1'b0;
            start = 1'b0;
        end
        cycle_with_start;
        expect_stage(0, "start after reset");

        if (errors == 0) begin
            $display("scanner_tb PASS");
            $finish(0);
        end else begin
            $display("scanner_tb FAIL: %0d errors", errors);
            $fatal(1, "scanner_tb failed");
        end
    end

    initial begin
        #5000;
        $display("scanner_tb FAIL: timeout");
        $fatal(1, "scanner_tb timed out");
    end

endmodule

`default_nettype wire
