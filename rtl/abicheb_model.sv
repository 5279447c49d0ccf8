// ----------------------------------------------------------------------------
// abicheb_model.sv  Real-number model of the abicheb macro
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// The supplies and VREF are taken to be within their ranges and are not
// modelled, so they have no effect on VCTRL.
module abicheb_model #(
    parameter int STEP_NS = 10
) (
    /* verilator lint_off UNUSEDSIGNAL */
    input  real        VDDA,
    input  real        VDDD,
    input  real        VSS,
    input  real        VREF,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic       EN,
    input  logic       HOLD,
    input  logic       M4,
    input  logic [5:0] X0,
    input  logic [7:0] C0,
    input  logic [1:0] C0F,
    input  logic [7:0] C1,
    input  logic [1:0] C1F,
    input  logic [7:0] C2,
    input  logic [1:0] C2F,
    input  logic [7:0] C3,
    input  logic [1:0] C3F,
    input  logic [7:0] C4,
    input  logic [1:0] C4F,
    input  real        TEMP,
    output real        VCTRL
);

    // ========================================================================
    // Parameters
    // ========================================================================

    localparam int    COUNT      = 24;
    localparam real   KELVIN     = 273.15;
    localparam real   CENTRE_K   = 295.65;
    localparam real   LEVER      = 5.63;
    localparam real   X0_MID     = 31.5;
    localparam real   C0_MID     = 512.0;
    localparam real   TERM_MID   = 511.5;
    localparam real   TERM_SCALE = 512.0;

    // Character codes, because Icarus reads "\r" as the letter r
    localparam int    TAB        = 9;
    localparam int    LINE_FEED  = 10;
    localparam int    RETURN     = 13;
    localparam int    SPACE      = 32;
    localparam int    HASH       = 35;

    real x_gain, x_offset, x0_step;
    real v_mid, drift_t1, drift_t2, drift_t3, drift_t4, c0_step;
    real t1_gain, t1_offset, t2_gain, t2_offset, t3_gain, t3_offset, t4_gain, t4_offset;
    real order;
    real t_start, tau_sum, tau_buf;
    real r_hold, c_hold, i_droop;

    // Node voltages, visible to a testbench by hierarchy
    real vsum, vbuf, vstatic;
    real x;

    real   step_s, keep_sum, keep_buf, keep_hold;
    real   start_ns;
    logic  en_before;

    // ========================================================================
    // Parameter file
    // ========================================================================
    // One "name value" pair a line, '#' starts a comment. Every name must
    // appear, and a name the model does not know is an error.

    function automatic string name_of(input int index);
        case (index)
            0:       return "x_gain";
            1:       return "x_offset";
            2:       return "x0_step";
            3:       return "v_mid";
            4:       return "drift_t1";
            5:       return "drift_t2";
            6:       return "drift_t3";
            7:       return "c0_step";
            8:       return "t1_gain";
            9:       return "t1_offset";
            10:      return "t2_gain";
            11:      return "t2_offset";
            12:      return "t3_gain";
            13:      return "t3_offset";
            14:      return "t_start";
            15:      return "tau_sum";
            16:      return "tau_buf";
            17:      return "r_hold";
            18:      return "c_hold";
            19:      return "i_droop";
            20:      return "order";
            21:      return "drift_t4";
            22:      return "t4_gain";
            default: return "t4_offset";
        endcase
    endfunction

    task automatic read_parameters();
        string path, name;
        int    file, found, character, index;
        real   value;
        real   values [COUNT];
        logic  [COUNT-1:0] seen;

        seen = '0;
        if (!$value$plusargs("abicheb_params=%s", path))
            $fatal(1, "abicheb_model: no +abicheb_params=PATH on the command line");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "abicheb_model: cannot open parameter file %s", path);

        while (1) begin
            character = $fgetc(file);
            if (character == -1)
                break;
            if (character == HASH) begin
                while (character != -1 && character != LINE_FEED)
                    character = $fgetc(file);
                continue;
            end
            if (character == SPACE || character == TAB || character == LINE_FEED || character == RETURN)
                continue;
            void'($ungetc(character, file));

            found = $fscanf(file, "%s %f", name, value);
            if (found != 2)
                $fatal(1, "abicheb_model: %s: '%s' has no value", path, name);
            index = 0;
            while (index < COUNT && name != name_of(index))
                index++;
            if (index == COUNT)
                $fatal(1, "abicheb_model: %s: unknown name '%s'", path, name);
            values[index] = value;
            seen[index]   = 1'b1;
        end
        $fclose(file);

        for (index = 0; index < COUNT; index++)
            if (!seen[index])
                $fatal(1, "abicheb_model: %s: no value for '%s'", path, name_of(index));

        x_gain    = values[0];
        x_offset  = values[1];
        x0_step   = values[2];
        v_mid     = values[3];
        drift_t1  = values[4];
        drift_t2  = values[5];
        drift_t3  = values[6];
        c0_step   = values[7];
        t1_gain   = values[8];
        t1_offset = values[9];
        t2_gain   = values[10];
        t2_offset = values[11];
        t3_gain   = values[12];
        t3_offset = values[13];
        t_start   = values[14];
        tau_sum   = values[15];
        tau_buf   = values[16];
        r_hold    = values[17];
        c_hold    = values[18];
        i_droop   = values[19];
        order     = values[20];
        drift_t4  = values[21];
        t4_gain   = values[22];
        t4_offset = values[23];
        if (order != 3.0 && order != 4.0)
            $fatal(1, "abicheb_model: %s: order must be 3 or 4", path);
        if (tau_sum <= 0.0 || tau_buf <= 0.0 || r_hold <= 0.0 || c_hold <= 0.0 || t_start < 0.0)
            $fatal(1, "abicheb_model: %s: time constants, r_hold and c_hold must be positive", path);
    endtask

    // ========================================================================
    // Static value
    // ========================================================================
    // Unknown word bits read as 0, because a real node cannot carry X. The
    // term pairs' common-mode currents and their sinks do not cancel exactly
    // over temperature, so the summing node drifts with x whatever the words
    // are. drift_t1 to drift_t4 carry that drift on T1 to T4. A parameter
    // set is taken in one mode, so M4 must match its order.

    function automatic real code(input logic [7:0] word, input logic [1:0] fine);
        return real'(int'({word, fine}));
    endfunction

    function automatic real weight(input logic [7:0] word, input logic [1:0] fine);
        return (code(word, fine) - TERM_MID) / TERM_SCALE;
    endfunction

    function automatic real normalised();
        return x_gain * LEVER * ((TEMP + KELVIN) / CENTRE_K - 1.0)
             + x_offset + x0_step * (real'(int'(X0)) - X0_MID);
    endfunction

    function automatic real static_value(input real x_now);
        real t1, t2, t3, t4, quartic;
        t1 = x_now;
        t2 = 2.0 * x_now * x_now - 1.0;
        t3 = 2.0 * x_now * t2 - t1;
        t4 = 2.0 * x_now * t3 - t2;
        quartic = (M4 === 1'b1) ? drift_t4 * t4 + weight(C4, C4F) * (t4_gain * t4 + t4_offset) : 0.0;
        return v_mid + drift_t1 * t1 + drift_t2 * t2 + drift_t3 * t3
             + c0_step * (code(C0, C0F) - C0_MID)
             + weight(C1, C1F) * (t1_gain * t1 + t1_offset)
             + weight(C2, C2F) * (t2_gain * t2 + t2_offset)
             + weight(C3, C3F) * (t3_gain * t3 + t3_offset)
             + quartic;
    endfunction

    // ========================================================================
    // Settling and hold
    // ========================================================================
    // Each node moves by the exact exponential of one fixed step, so the
    // result does not depend on the step as long as t_start spans several.

    initial begin
        vsum      = 0.0;
        vbuf      = 0.0;
        vstatic   = 0.0;
        x         = 0.0;
        VCTRL     = 0.0;
        start_ns  = 0.0;
        en_before = 1'b0;

        read_parameters();
        step_s    = STEP_NS * 1.0e-9;
        keep_sum  = $exp(-step_s / tau_sum);
        keep_buf  = $exp(-step_s / tau_buf);
        keep_hold = $exp(-step_s / (r_hold * c_hold));

        forever begin
            #(STEP_NS);
            advance();
        end
    end

    task automatic advance();
        logic enabled, released, running;
        real  sum_goal, buffer_goal;

        // An unknown EN counts as low and an unknown HOLD as high, as after reset
        enabled  = (EN === 1'b1);
        released = (HOLD === 1'b0);
        if (enabled && !en_before)
            start_ns = $realtime;
        en_before = enabled;
        running   = enabled && ($realtime - start_ns >= t_start * 1.0e9);

        if ((M4 === 1'b1) != (order == 4.0))
            $fatal(1, "abicheb_model: M4 is %b but the parameters were taken at order %0.0f", M4, order);

        // Core and summer
        x        = normalised();
        vstatic  = static_value(x);
        sum_goal = running ? vstatic : 0.0;
        vsum     = sum_goal + (vsum - sum_goal) * keep_sum;

        // Buffer, pulled down when powered down and held
        buffer_goal = (enabled || released) ? vsum : 0.0;
        vbuf        = buffer_goal + (vbuf - buffer_goal) * keep_buf;

        // Hold switch, R_H and hold capacitor
        if (released)
            VCTRL = vbuf + (VCTRL - vbuf) * keep_hold;
        else
            VCTRL = VCTRL - i_droop / c_hold * step_s;
    endtask

endmodule
