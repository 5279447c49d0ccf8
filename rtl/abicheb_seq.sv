// ----------------------------------------------------------------------------
// abicheb_seq.sv  Wake-up and hold sequencer of the abicheb macro
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module abicheb_seq #(
    parameter int SETTLE_CYCLES  = 14,
    parameter int FIRST_CYCLES   = 400,
    parameter int REFRESH_CYCLES = 200
) (
    input  logic clk,
    input  logic rst_n,
    input  logic wake,
    input  logic quiet,
    output logic en,
    output logic hold,
    output logic ready
);

    localparam int LONGER     = FIRST_CYCLES > SETTLE_CYCLES ? FIRST_CYCLES : SETTLE_CYCLES;
    localparam int LONGEST    = REFRESH_CYCLES > LONGER ? REFRESH_CYCLES : LONGER;
    localparam int COUNT_BITS = $clog2(LONGEST + 1);

    typedef enum logic [2:0] {
        OFF,
        SETTLE,
        ON,
        STOP,
        HELD
    } state_t;

    state_t                state;
    logic [COUNT_BITS-1:0] count;
    logic [1:0]            wake_sync;
    logic                  empty;

    // Wake synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) wake_sync <= 2'b00;
        else        wake_sync <= {wake_sync[0], wake};
    end

    // Sequence
    // The hold capacitor holds nothing after reset, so every burst until the
    // first ready releases together with en and charges it through R_H while
    // the rest settles, and ready waits FIRST_CYCLES for that charge. An
    // aborted burst sets hold one cycle before en falls.
    //
    // With quiet set, every burst sets hold REFRESH_CYCLES after ready, the
    // first one after reset too: FIRST_CYCLES alone leave VCTRL 2.6 mV short
    // of the buffer on slow, where R_H and the hold capacitor are slowest.
    // HELD clears en and keeps ready until wake falls.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= OFF;
            count <= '0;
            empty <= 1'b1;
            en    <= 1'b0;
            hold  <= 1'b1;
            ready <= 1'b0;
        end else begin
            case (state)
                OFF: begin
                    if (wake_sync[1]) begin
                        state <= SETTLE;
                        count <= '0;
                        en    <= 1'b1;
                        hold  <= !empty;
                    end
                end

                SETTLE: begin
                    if (!wake_sync[1]) begin
                        state <= STOP;
                        hold  <= 1'b1;
                    end else if (count == COUNT_BITS'((empty ? FIRST_CYCLES : SETTLE_CYCLES) - 1)) begin
                        state <= ON;
                        hold  <= 1'b0;
                        count <= '0;
                        ready <= 1'b1;
                        empty <= 1'b0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                ON: begin
                    if (!wake_sync[1]) begin
                        state <= STOP;
                        hold  <= 1'b1;
                        ready <= 1'b0;
                    end else if (quiet) begin
                        if (count == COUNT_BITS'(REFRESH_CYCLES - 1)) begin
                            state <= HELD;
                            hold  <= 1'b1;
                        end else begin
                            count <= count + 1'b1;
                        end
                    end
                end

                HELD: begin
                    en <= 1'b0;
                    if (!wake_sync[1]) begin
                        state <= OFF;
                        ready <= 1'b0;
                    end
                end

                default: begin
                    state <= OFF;
                    en    <= 1'b0;
                end
            endcase
        end
    end

endmodule
