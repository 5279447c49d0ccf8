// ----------------------------------------------------------------------------
// abicheb_seq_reset_tb.sv  Unknown sequencer outputs after reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module abicheb_seq_reset_tb;

    localparam real PERIOD_NS = 1000.0;
    localparam real SAMPLE_NS = 100.0;
    localparam int  CYCLES    = 2300;

    logic clk;
    logic rst_n;
    logic wake;
    logic quiet;
    logic en;
    logic hold;
    logic ready;

    abicheb_seq sequencer (
        .clk   (clk),
        .rst_n (rst_n),
        .wake  (wake),
        .quiet (quiet),
        .en    (en),
        .hold  (hold),
        .ready (ready)
    );

    // ========================================================================
    // Clock and inputs
    // ========================================================================
    // The clock stands still for the first microsecond, so the power-on
    // reset is taken by the asynchronous path alone. Rising edges then fall
    // on whole microseconds.

    initial begin
        clk = 1'b0;
        #(PERIOD_NS / 2);
        forever #(PERIOD_NS / 2) clk = !clk;
    end

    task automatic at(real time_us);
        #(time_us * 1e3 - $realtime);
    endtask

    bit reset_seen = 1'b0;

    initial begin
        wake  = 1'b0;
        quiet = 1'b0;

        // Power-on, clock still
        at(0.1);    rst_n = 1'b0;  reset_seen = 1'b1;
        at(5.25);   rst_n = 1'b1;

        // Reset in the first burst, wake high through its release
        at(20.3);   wake  = 1'b1;
        at(30.7);   rst_n = 1'b0;
        at(33.2);   rst_n = 1'b1;
        at(40.4);   wake  = 1'b0;

        // Reset in the released state
        at(50.3);   wake  = 1'b1;
        at(470.6);  rst_n = 1'b0;
        at(473.9);  rst_n = 1'b1;
        at(480.1);  wake  = 1'b0;

        // Reset in STOP, which lasts from 953 us to 954 us
        at(500.3);  wake  = 1'b1;
        at(950.2);  wake  = 1'b0;
        at(953.3);  rst_n = 1'b0;
        at(956.8);  rst_n = 1'b1;

        // Reset shorter than a cycle, between two edges
        at(970.2);  rst_n = 1'b0;
        at(970.4);  rst_n = 1'b1;

        // Quiet mode, set inside a reset
        at(1000.3); rst_n = 1'b0;
        at(1000.6); quiet = 1'b1;
        at(1003.2); rst_n = 1'b1;

        // Reset in the count of the first burst, whose hold comes at 1506 us
        at(1010.3); wake  = 1'b1;
        at(1100.7); rst_n = 1'b0;
        at(1103.2); rst_n = 1'b1;
        at(1550.1); wake  = 1'b0;

        // Reset in the refresh of a later burst, released at 1617 us
        at(1600.3); wake  = 1'b1;
        at(1700.6); rst_n = 1'b0;
        at(1701.5); wake  = 1'b0;
        at(1702.9); rst_n = 1'b1;

        // Reset in HELD, entered at 2123 us
        at(1720.3); wake  = 1'b1;
        at(2200.4); rst_n = 1'b0;
        at(2201.7); rst_n = 1'b1;
        at(2210.2); wake  = 1'b0;
    end

    // ========================================================================
    // Checks
    // ========================================================================

    int unknown_outputs = 0;

    task automatic check(string name, logic value);
        if ($isunknown(value)) begin
            $display("cycle %0d: %s is %b at %.0f ns", int'($floor($realtime / PERIOD_NS)), name, value, $realtime);
            unknown_outputs++;
        end
    endtask

    initial begin
        #(SAMPLE_NS / 2);
        while ($realtime < CYCLES * PERIOD_NS) begin
            if (reset_seen) begin
                check("en", en);
                check("hold", hold);
                check("ready", ready);
            end
            #(SAMPLE_NS);
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
