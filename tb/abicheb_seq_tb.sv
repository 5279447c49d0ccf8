// ----------------------------------------------------------------------------
// abicheb_seq_tb.sv  Self-checking bench of the sequencer and the model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module abicheb_seq_tb;

    // ========================================================================
    // Settings
    // ========================================================================

    localparam int  CYCLES      = 5900;
    localparam int  EVENTS      = 64;
    localparam real PERIOD_NS   = 1000.0;
    localparam real TOLERANCE_V = 2e-3;
    localparam real TEMP_C      = 27.0;

    // Typical words of the trim, 10-bit codes of word and fine bits, cubic mode
    localparam logic [5:0] X0_WORD = 6'd32;
    localparam logic [9:0] C0_WORD = 10'd516;
    localparam logic [9:0] C1_WORD = 10'd816;
    localparam logic [9:0] C2_WORD = 10'd661;
    localparam logic [9:0] C3_WORD = 10'd210;
    localparam logic [9:0] C4_WORD = 10'd512;

    localparam int RST_N = 0;
    localparam int WAKE  = 1;
    localparam int QUIET = 2;

    // ========================================================================
    // Sequencer and model
    // ========================================================================

    logic clk;
    logic rst_n;
    logic wake;
    logic quiet;
    logic en;
    logic hold;
    logic ready;

    real vdda = 3.3;
    real vddd = 1.2;
    real vss  = 0.0;
    real vref = 1.2;
    real temp = TEMP_C;
    real vctrl;

    abicheb_seq sequencer (
        .clk   (clk),
        .rst_n (rst_n),
        .wake  (wake),
        .quiet (quiet),
        .en    (en),
        .hold  (hold),
        .ready (ready)
    );

    abicheb_model model (
        .VDDA  (vdda),
        .VDDD  (vddd),
        .VSS   (vss),
        .VREF  (vref),
        .EN    (en),
        .HOLD  (hold),
        .M4    (1'b0),
        .X0    (X0_WORD),
        .C0    (C0_WORD[9:2]),
        .C0F   (C0_WORD[1:0]),
        .C1    (C1_WORD[9:2]),
        .C1F   (C1_WORD[1:0]),
        .C2    (C2_WORD[9:2]),
        .C2F   (C2_WORD[1:0]),
        .C3    (C3_WORD[9:2]),
        .C3F   (C3_WORD[1:0]),
        .C4    (C4_WORD[9:2]),
        .C4F   (C4_WORD[1:0]),
        .TEMP  (temp),
        .VCTRL (vctrl)
    );

    // Rising edges at whole microseconds from 1 us
    initial begin
        clk = 1'b0;
        #(PERIOD_NS / 2);
        forever #(PERIOD_NS / 2) clk = !clk;
    end

    // ========================================================================
    // Static VCTRL from the model's parameter file
    // ========================================================================

    real vctrl_static;

    function automatic real weight(logic [9:0] code);
        return (real'(code) - 511.5) / 512.0;
    endfunction

    task automatic read_static();
        string path;
        string line;
        string name;
        real   value;
        int    file;
        int    found;
        real   x_gain, x_offset, x0_step, v_mid, drift_t1, drift_t2, drift_t3, c0_step;
        real   t1_gain, t1_offset, t2_gain, t2_offset, t3_gain, t3_offset;
        real   x;

        if (!$value$plusargs("abicheb_params=%s", path))
            $fatal(1, "no +abicheb_params=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);

        found = 0;
        while (!$feof(file)) begin
            line = "";
            void'($fgets(line, file));
            if ($sscanf(line, "%s %f", name, value) != 2)
                continue;
            if (name == "x_gain")           begin x_gain    = value; found |= 1 << 0; end
            else if (name == "x_offset")    begin x_offset  = value; found |= 1 << 1; end
            else if (name == "x0_step")     begin x0_step   = value; found |= 1 << 2; end
            else if (name == "v_mid")       begin v_mid     = value; found |= 1 << 3; end
            else if (name == "c0_step")     begin c0_step   = value; found |= 1 << 4; end
            else if (name == "t1_gain")     begin t1_gain   = value; found |= 1 << 5; end
            else if (name == "t1_offset")   begin t1_offset = value; found |= 1 << 6; end
            else if (name == "t2_gain")     begin t2_gain   = value; found |= 1 << 7; end
            else if (name == "t2_offset")   begin t2_offset = value; found |= 1 << 8; end
            else if (name == "t3_gain")     begin t3_gain   = value; found |= 1 << 9; end
            else if (name == "t3_offset")   begin t3_offset = value; found |= 1 << 10; end
            else if (name == "drift_t1")    begin drift_t1  = value; found |= 1 << 11; end
            else if (name == "drift_t2")    begin drift_t2  = value; found |= 1 << 12; end
            else if (name == "drift_t3")    begin drift_t3  = value; found |= 1 << 13; end
        end
        $fclose(file);
        if (found != 'h3fff)
            $fatal(1, "%s lacks a static parameter (found mask %h)", path, found);

        x = x_gain * 5.63 * ((TEMP_C + 273.15) / 295.65 - 1.0)
            + x_offset + x0_step * (real'(X0_WORD) - 31.5);
        vctrl_static = v_mid + drift_t1 * x + drift_t2 * (2.0 * x * x - 1.0)
            + drift_t3 * (4.0 * x * x * x - 3.0 * x)
            + c0_step * (real'(C0_WORD) - 512.0)
            + weight(C1_WORD) * (t1_gain * x + t1_offset)
            + weight(C2_WORD) * (t2_gain * (2.0 * x * x - 1.0) + t2_offset)
            + weight(C3_WORD) * (t3_gain * (4.0 * x * x * x - 3.0 * x) + t3_offset);
        $display("static VCTRL %.5f V at x = %.4f", vctrl_static, x);
    endtask

    // ========================================================================
    // Schedule
    // ========================================================================
    // Inputs change between edges, never on one, so the two synchroniser
    // stages always take three edges from a wake change to en or hold. Each
    // expected row holds from its cycle on, sampled half a cycle after the
    // rising edge of that cycle. quiet changes only inside a reset.

    real event_time  [EVENTS];
    int  event_input [EVENTS];
    bit  event_value [EVENTS];
    int  events = 0;

    bit  expect_en    [CYCLES];
    bit  expect_hold  [CYCLES];
    bit  expect_ready [CYCLES];

    task automatic drive(int cycle, int phase_ns, int input_name, bit value);
        if (phase_ns <= 0 || phase_ns >= 1000 || phase_ns == 500 || events == EVENTS)
            $fatal(1, "bad event at cycle %0d, %0d ns", cycle, phase_ns);
        event_time[events]  = cycle * PERIOD_NS + phase_ns;
        event_input[events] = input_name;
        event_value[events] = value;
        events++;
    endtask

    task automatic expect_from(int cycle, bit en_value, bit hold_value, bit ready_value);
        for (int index = cycle; index < CYCLES; index++) begin
            expect_en[index]    = en_value;
            expect_hold[index]  = hold_value;
            expect_ready[index] = ready_value;
        end
    endtask

    task automatic build_schedule();
        // Reset before the first edge
        drive(0, 300, RST_N, 1'b0);
        expect_from(0, 1'b0, 1'b1, 1'b0);
        drive(4, 250, RST_N, 1'b1);

        // First burst, released with en, ready after FIRST_CYCLES
        drive(10, 370, WAKE, 1'b1);
        expect_from(13, 1'b1, 1'b0, 1'b0);
        expect_from(413, 1'b1, 1'b0, 1'b1);
        drive(450, 820, WAKE, 1'b0);
        expect_from(453, 1'b1, 1'b1, 1'b0);
        expect_from(454, 1'b0, 1'b1, 1'b0);

        // Later burst, held until SETTLE_CYCLES
        drive(520, 610, WAKE, 1'b1);
        expect_from(523, 1'b1, 1'b1, 1'b0);
        expect_from(537, 1'b1, 1'b0, 1'b1);
        drive(560, 130, WAKE, 1'b0);
        expect_from(563, 1'b1, 1'b1, 1'b0);
        expect_from(564, 1'b0, 1'b1, 1'b0);

        // Later burst after a longer power-down
        drive(700, 910, WAKE, 1'b1);
        expect_from(703, 1'b1, 1'b1, 1'b0);
        expect_from(717, 1'b1, 1'b0, 1'b1);
        drive(740, 450, WAKE, 1'b0);
        expect_from(743, 1'b1, 1'b1, 1'b0);
        expect_from(744, 1'b0, 1'b1, 1'b0);

        // Wake shorter than the count
        drive(800, 220, WAKE, 1'b1);
        expect_from(803, 1'b1, 1'b1, 1'b0);
        drive(806, 50, WAKE, 1'b0);
        expect_from(809, 1'b1, 1'b1, 1'b0);
        expect_from(810, 1'b0, 1'b1, 1'b0);

        // Wake between two edges, never sampled
        drive(830, 200, WAKE, 1'b1);
        drive(830, 700, WAKE, 1'b0);

        // Wake across one edge
        drive(850, 800, WAKE, 1'b1);
        drive(851, 300, WAKE, 1'b0);
        expect_from(853, 1'b1, 1'b1, 1'b0);
        expect_from(855, 1'b0, 1'b1, 1'b0);

        // Wake back during STOP: en drops for one cycle, count restarts
        drive(900, 400, WAKE, 1'b1);
        expect_from(903, 1'b1, 1'b1, 1'b0);
        expect_from(917, 1'b1, 1'b0, 1'b1);
        drive(940, 300, WAKE, 1'b0);
        drive(942, 600, WAKE, 1'b1);
        expect_from(943, 1'b1, 1'b1, 1'b0);
        expect_from(944, 1'b0, 1'b1, 1'b0);
        expect_from(945, 1'b1, 1'b1, 1'b0);
        expect_from(959, 1'b1, 1'b0, 1'b1);
        drive(980, 150, WAKE, 1'b0);
        expect_from(983, 1'b1, 1'b1, 1'b0);
        expect_from(984, 1'b0, 1'b1, 1'b0);

        // Reset in the released state, wake still high through it
        drive(1000, 330, WAKE, 1'b1);
        expect_from(1003, 1'b1, 1'b1, 1'b0);
        expect_from(1017, 1'b1, 1'b0, 1'b1);
        drive(1030, 200, RST_N, 1'b0);
        expect_from(1030, 1'b0, 1'b1, 1'b0);
        drive(1035, 700, RST_N, 1'b1);
        expect_from(1038, 1'b1, 1'b0, 1'b0);
        expect_from(1438, 1'b1, 1'b0, 1'b1);
        drive(1460, 100, WAKE, 1'b0);
        expect_from(1463, 1'b1, 1'b1, 1'b0);
        expect_from(1464, 1'b0, 1'b1, 1'b0);

        // Aborted first burst: hold one cycle ahead of en
        drive(1500, 600, RST_N, 1'b0);
        drive(1503, 400, RST_N, 1'b1);
        drive(1510, 750, WAKE, 1'b1);
        expect_from(1513, 1'b1, 1'b0, 1'b0);
        drive(1560, 550, WAKE, 1'b0);
        expect_from(1563, 1'b1, 1'b1, 1'b0);
        expect_from(1564, 1'b0, 1'b1, 1'b0);

        // Second aborted first burst, wake back during STOP, still released with en
        drive(1600, 50, WAKE, 1'b1);
        expect_from(1603, 1'b1, 1'b0, 1'b0);
        drive(1650, 900, WAKE, 1'b0);
        drive(1652, 150, WAKE, 1'b1);
        expect_from(1653, 1'b1, 1'b1, 1'b0);
        expect_from(1654, 1'b0, 1'b1, 1'b0);
        expect_from(1655, 1'b1, 1'b0, 1'b0);
        expect_from(2055, 1'b1, 1'b0, 1'b1);
        drive(2080, 350, WAKE, 1'b0);
        expect_from(2083, 1'b1, 1'b1, 1'b0);
        expect_from(2084, 1'b0, 1'b1, 1'b0);

        // Later burst after that first ready
        drive(2120, 450, WAKE, 1'b1);
        expect_from(2123, 1'b1, 1'b1, 1'b0);
        expect_from(2137, 1'b1, 1'b0, 1'b1);
        drive(2150, 650, WAKE, 1'b0);
        expect_from(2153, 1'b1, 1'b1, 1'b0);
        expect_from(2154, 1'b0, 1'b1, 1'b0);

        // Quiet mode from here on, set inside a reset
        drive(2200, 300, RST_N, 1'b0);
        drive(2201, 400, QUIET, 1'b1);
        drive(2204, 250, RST_N, 1'b1);

        // Quiet first burst: ready after FIRST_CYCLES, hold REFRESH_CYCLES later
        drive(2210, 370, WAKE, 1'b1);
        expect_from(2213, 1'b1, 1'b0, 1'b0);
        expect_from(2613, 1'b1, 1'b0, 1'b1);
        expect_from(2813, 1'b1, 1'b1, 1'b1);
        expect_from(2814, 1'b0, 1'b1, 1'b1);
        drive(2950, 820, WAKE, 1'b0);
        expect_from(2953, 1'b0, 1'b1, 1'b0);

        // Quiet later burst: hold REFRESH_CYCLES after the release
        drive(3000, 610, WAKE, 1'b1);
        expect_from(3003, 1'b1, 1'b1, 1'b0);
        expect_from(3017, 1'b1, 1'b0, 1'b1);
        expect_from(3217, 1'b1, 1'b1, 1'b1);
        expect_from(3218, 1'b0, 1'b1, 1'b1);
        drive(3250, 130, WAKE, 1'b0);
        expect_from(3253, 1'b0, 1'b1, 1'b0);

        // Wake falls during the refresh
        drive(3300, 910, WAKE, 1'b1);
        expect_from(3303, 1'b1, 1'b1, 1'b0);
        expect_from(3317, 1'b1, 1'b0, 1'b1);
        drive(3400, 450, WAKE, 1'b0);
        expect_from(3403, 1'b1, 1'b1, 1'b0);
        expect_from(3404, 1'b0, 1'b1, 1'b0);

        // Wake seen low on the last edge of the refresh, which ends the burst
        drive(3600, 220, WAKE, 1'b1);
        expect_from(3603, 1'b1, 1'b1, 1'b0);
        expect_from(3617, 1'b1, 1'b0, 1'b1);
        drive(3814, 300, WAKE, 1'b0);
        expect_from(3817, 1'b1, 1'b1, 1'b0);
        expect_from(3818, 1'b0, 1'b1, 1'b0);

        // Wake seen low on the edge after the hold: en and ready fall together
        drive(3900, 50, WAKE, 1'b1);
        expect_from(3903, 1'b1, 1'b1, 1'b0);
        expect_from(3917, 1'b1, 1'b0, 1'b1);
        expect_from(4117, 1'b1, 1'b1, 1'b1);
        drive(4115, 600, WAKE, 1'b0);
        expect_from(4118, 1'b0, 1'b1, 1'b0);

        // Wake back during STOP, then a whole refresh
        drive(4200, 400, WAKE, 1'b1);
        expect_from(4203, 1'b1, 1'b1, 1'b0);
        expect_from(4217, 1'b1, 1'b0, 1'b1);
        drive(4240, 300, WAKE, 1'b0);
        drive(4242, 600, WAKE, 1'b1);
        expect_from(4243, 1'b1, 1'b1, 1'b0);
        expect_from(4244, 1'b0, 1'b1, 1'b0);
        expect_from(4245, 1'b1, 1'b1, 1'b0);
        expect_from(4259, 1'b1, 1'b0, 1'b1);
        expect_from(4459, 1'b1, 1'b1, 1'b1);
        expect_from(4460, 1'b0, 1'b1, 1'b1);
        drive(4480, 150, WAKE, 1'b0);
        expect_from(4483, 1'b0, 1'b1, 1'b0);

        // Wake low for one sampled edge in HELD: OFF, then a new burst at once
        drive(4500, 800, WAKE, 1'b1);
        expect_from(4503, 1'b1, 1'b1, 1'b0);
        expect_from(4517, 1'b1, 1'b0, 1'b1);
        expect_from(4717, 1'b1, 1'b1, 1'b1);
        expect_from(4718, 1'b0, 1'b1, 1'b1);
        drive(4750, 150, WAKE, 1'b0);
        drive(4751, 600, WAKE, 1'b1);
        expect_from(4753, 1'b0, 1'b1, 1'b0);
        expect_from(4754, 1'b1, 1'b1, 1'b0);
        expect_from(4768, 1'b1, 1'b0, 1'b1);
        drive(4800, 350, WAKE, 1'b0);
        expect_from(4803, 1'b1, 1'b1, 1'b0);
        expect_from(4804, 1'b0, 1'b1, 1'b0);

        // Reset during the refresh, wake still high through it
        drive(4900, 330, WAKE, 1'b1);
        expect_from(4903, 1'b1, 1'b1, 1'b0);
        expect_from(4917, 1'b1, 1'b0, 1'b1);
        drive(5000, 200, RST_N, 1'b0);
        expect_from(5000, 1'b0, 1'b1, 1'b0);
        drive(5005, 700, RST_N, 1'b1);
        expect_from(5008, 1'b1, 1'b0, 1'b0);
        expect_from(5408, 1'b1, 1'b0, 1'b1);
        drive(5450, 100, WAKE, 1'b0);
        expect_from(5453, 1'b1, 1'b1, 1'b0);
        expect_from(5454, 1'b0, 1'b1, 1'b0);

        // Reset in HELD, then an aborted first burst
        drive(5500, 250, WAKE, 1'b1);
        expect_from(5503, 1'b1, 1'b1, 1'b0);
        expect_from(5517, 1'b1, 1'b0, 1'b1);
        expect_from(5717, 1'b1, 1'b1, 1'b1);
        expect_from(5718, 1'b0, 1'b1, 1'b1);
        drive(5750, 400, RST_N, 1'b0);
        expect_from(5750, 1'b0, 1'b1, 1'b0);
        drive(5752, 600, RST_N, 1'b1);
        expect_from(5755, 1'b1, 1'b0, 1'b0);
        drive(5800, 600, WAKE, 1'b0);
        expect_from(5803, 1'b1, 1'b1, 1'b0);
        expect_from(5804, 1'b0, 1'b1, 1'b0);
    endtask

    // ========================================================================
    // Stimulus
    // ========================================================================

    initial begin
        rst_n = 1'b1;
        wake  = 1'b0;
        quiet = 1'b0;
        build_schedule();
        for (int index = 0; index < events; index++) begin
            if (event_time[index] < $realtime)
                $fatal(1, "schedule out of order at event %0d", index);
            /* verilator lint_off ZERODLY */
            #(event_time[index] - $realtime);
            /* verilator lint_on ZERODLY */
            case (event_input[index])
                WAKE:    wake  = event_value[index];
                QUIET:   quiet = event_value[index];
                default: rst_n = event_value[index];
            endcase
        end
    end

    // ========================================================================
    // Checks
    // ========================================================================

    int  failures = 0;
    int  releases = 0;
    int  refreshes = 0;
    real worst_mv = 0.0;
    real last_vctrl;

    task automatic check_vctrl(int cycle, real value, string when);
        real error_mv;

        error_mv = 1e3 * (value - vctrl_static);
        if (error_mv > worst_mv || -error_mv > worst_mv)
            worst_mv = error_mv < 0.0 ? -error_mv : error_mv;
        if (value < vctrl_static - TOLERANCE_V || value > vctrl_static + TOLERANCE_V) begin
            $display("cycle %0d: VCTRL %.5f V %s, static %.5f V", cycle, value, when, vctrl_static);
            failures++;
        end
    endtask

    initial begin
        logic last_ready;
        logic last_hold;

        read_static();
        last_ready = 1'b0;
        last_hold  = 1'b1;
        #(PERIOD_NS / 2);
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            if (en !== expect_en[cycle] || hold !== expect_hold[cycle] || ready !== expect_ready[cycle]) begin
                $display("cycle %0d: en %b hold %b ready %b, expected %b %b %b", cycle, en, hold, ready,
                         expect_en[cycle], expect_hold[cycle], expect_ready[cycle]);
                failures++;
            end

            // VCTRL as ready rises, as a refresh ends and on the last cycle of ready
            if (ready === 1'b1 && last_ready !== 1'b1) begin
                check_vctrl(cycle, vctrl, "at ready");
                releases++;
            end
            if (hold === 1'b1 && last_hold !== 1'b1 && ready === 1'b1 && last_ready === 1'b1) begin
                check_vctrl(cycle, vctrl, "as the refresh ends");
                refreshes++;
            end
            if (ready !== 1'b1 && last_ready === 1'b1)
                check_vctrl(cycle - 1, last_vctrl, "on the last cycle of ready");
            last_ready = ready;
            last_hold  = hold;
            last_vctrl = vctrl;

            #(PERIOD_NS);
        end

        $display("VCTRL checked at %0d releases and %0d refreshes, at most %.3f mV from static",
                 releases, refreshes, worst_mv);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
