`timescale 1ns / 1ps

module ariel_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       request,
    input  logic [7:0] wake_cycles,
    input  logic [7:0] listen_cycles,
    input  logic       out,
    output logic       en,
    output logic       clear,
    output logic       fire,
    output logic       busy,
    output logic       done,
    output logic       hit
);

    // clear lasts 120 ns, one period more than the channel's 100 ns, so that
    // unequal rise and fall delays on the clear net cannot cut it short
    localparam logic [7:0] ClearLast = 8'd5;
    // fire rises 220 ns after clear falls, one period more than the channel's 200 ns, so that unequal
    // delays on the clear and fire nets cannot bring an echo in sooner
    localparam logic [7:0] SettleLast = 8'd10;
    localparam logic       FireLast = 1'b1;
    localparam logic [7:0] DrainLast = 8'd1;
    localparam logic [5:0] RecoveryLast = 6'd49;

    typedef enum logic [2:0] {
        IDLE,
        WAKE,
        CLEAR,
        SETTLE,
        LISTEN,
        DRAIN
    } state_t;

    state_t     state;
    logic [7:0] count;
    logic [7:0] listen_last;
    logic [5:0] recovery;
    logic       fire_left;
    logic       held;
    logic [7:0] held_wake;
    logic [7:0] held_listen;
    logic       out_meta;
    logic       out_sync;
    logic       out_last;
    logic       sampled_in_window;
    logic       judged_in_window;
    logic       seen;
    logic       rise;

    // a programmed length of zero is served as one period
    function automatic logic [7:0] last_cycle(input logic [7:0] cycles);
        last_cycle = (cycles == 8'd0) ? 8'd0 : cycles - 8'd1;
    endfunction

    // synchroniser, with the window flag delayed alongside it
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            out_meta          <= 1'b0;
            out_sync          <= 1'b0;
            out_last          <= 1'b0;
            sampled_in_window <= 1'b0;
            judged_in_window  <= 1'b0;
        end else begin
            out_meta          <= out;
            out_sync          <= out_meta;
            out_last          <= out_sync;
            sampled_in_window <= (state == LISTEN);
            judged_in_window  <= sampled_in_window;
        end
    end

    assign rise = judged_in_window & out_sync & ~out_last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            seen <= 1'b0;
        end else if (state == IDLE) begin
            seen <= 1'b0;
        end else if (rise) begin
            seen <= 1'b1;
        end
    end

    // sequencer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            count       <= 8'd0;
            listen_last <= 8'd0;
            recovery    <= 6'd0;
            held        <= 1'b0;
            held_wake   <= 8'd0;
            held_listen <= 8'd0;
            en          <= 1'b0;
            clear       <= 1'b0;
            fire        <= 1'b0;
            fire_left   <= 1'b0;
            busy        <= 1'b0;
            done        <= 1'b0;
            hit         <= 1'b0;
        end else begin
            done <= 1'b0;

            if (recovery != 6'd0) begin
                recovery <= recovery - 6'd1;
            end

            if (fire) begin
                if (fire_left) begin
                    fire_left <= 1'b0;
                end else begin
                    fire <= 1'b0;
                end
            end

            if (state != IDLE && request && !held) begin
                held        <= 1'b1;
                held_wake   <= wake_cycles;
                held_listen <= listen_cycles;
            end

            case (state)
                IDLE: begin
                    if (held) begin
                        state       <= WAKE;
                        en          <= 1'b1;
                        busy        <= 1'b1;
                        count       <= last_cycle(held_wake);
                        listen_last <= last_cycle(held_listen);
                        held        <= request;
                        held_wake   <= wake_cycles;
                        held_listen <= listen_cycles;
                    end else if (request) begin
                        state       <= WAKE;
                        en          <= 1'b1;
                        busy        <= 1'b1;
                        count       <= last_cycle(wake_cycles);
                        listen_last <= last_cycle(listen_cycles);
                    end
                end

                // clear waits for the wake time and for the recovery after the last window
                WAKE: begin
                    if (count != 8'd0) begin
                        count <= count - 8'd1;
                    end else if (recovery == 6'd0) begin
                        state <= CLEAR;
                        clear <= 1'b1;
                        count <= ClearLast;
                    end
                end

                CLEAR: begin
                    if (count != 8'd0) begin
                        count <= count - 8'd1;
                    end else begin
                        state <= SETTLE;
                        clear <= 1'b0;
                        count <= SettleLast;
                    end
                end

                // the window opens with the trigger, so no echo of this shot can come before it
                SETTLE: begin
                    if (count != 8'd0) begin
                        count <= count - 8'd1;
                    end else begin
                        state     <= LISTEN;
                        fire      <= 1'b1;
                        fire_left <= FireLast;
                        count     <= listen_last;
                    end
                end

                LISTEN: begin
                    if (count != 8'd0) begin
                        count <= count - 8'd1;
                    end else begin
                        state    <= DRAIN;
                        count    <= DrainLast;
                        recovery <= RecoveryLast;
                    end
                end

                // two more periods bring the window's last sample through the synchroniser
                DRAIN: begin
                    if (count != 8'd0) begin
                        count <= count - 8'd1;
                    end else begin
                        state <= IDLE;
                        en    <= 1'b0;
                        busy  <= held | request;
                        done  <= 1'b1;
                        hit   <= seen | rise;
                    end
                end

                default: begin
                    state <= IDLE;
                    en    <= 1'b0;
                    clear <= 1'b0;
                    fire  <= 1'b0;
                    busy  <= held;
                end
            endcase
        end
    end

endmodule
