// Standby-retention controller. On a sleep request it runs a six-trial
// successive-approximation search of the rail code against the canary flags
// while the array stays on VDD, stores the lowest code at which every canary
// held, and then moves the array onto the regulated rail. Later sleep requests
// reuse the stored code until recal is asserted, and waking moves the array
// back to VDD. All outputs are registered so the analog interface sees no
// decode glitches.

`timescale 1ns / 1ps

module controller #(
    parameter int CODE_OFFSET = 0,
    parameter int START_CYCLES = 4,
    parameter int HOLD_CYCLES = 9,
    parameter int REUSE_START_CYCLES = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sleep,
    input  logic       recal,
    input  logic [5:0] fail,
    output logic       ready,
    output logic       error,
    output logic [5:0] code,
    output logic [5:0] rail_code,
    output logic       ldo_en,
    output logic       cal_en,
    output logic       canary_rst,
    output logic       canary_hold,
    output logic       to_rail,
    output logic       array_ok
);

    typedef enum logic [3:0] {
        IDLE,
        START,
        RESET,
        HOLD,
        FLIP,
        REUSE,
        FINISH_CODE,
        FINISH_SWITCH,
        FINISH_FAST,
        FINISH_BIAS,
        HELD,
        WAKE,
        FAILED
    } state_t;

    state_t     state, state_next;
    logic [3:0] count, count_next;
    logic [2:0] bit_index, bit_index_next;
    logic [5:0] failed_code, failed_code_next;
    logic [5:0] code_next;
    logic       code_valid, code_valid_next;
    logic       recal_pending, recal_pending_next;
    logic       error_next;
    logic [1:0] fail_sync;
    logic       fail_seen;
    logic [5:0] trial;
    logic [5:0] controls_next;
    logic       searching_next;

    // Comparator flags are asynchronous to clk
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) fail_sync <= 2'b00;
        else        fail_sync <= {fail_sync[0], |fail};
    end

    assign fail_seen = fail_sync[1];

    function automatic logic [5:0] trial_of(input logic [5:0] failed, input logic [2:0] index);
        return failed | (6'd1 << index);
    endfunction

    // One above the highest failing trial, less the canary offset, kept in 1..63
    function automatic logic [5:0] code_of(input logic [5:0] failed);
        int value;
        value = int'(failed) + 1 - CODE_OFFSET;
        if (value < 1)  return 6'd1;
        if (value > 63) return 6'd63;
        return 6'(value);
    endfunction

    assign trial = trial_of(failed_code, bit_index);

    // Next state
    always_comb begin
        state_next         = state;
        count_next         = count;
        bit_index_next     = bit_index;
        failed_code_next   = failed_code;
        code_next          = code;
        code_valid_next    = code_valid;
        recal_pending_next = recal_pending | recal;
        error_next         = error;

        case (state)
            IDLE:
                if (sleep) begin
                    count_next = 4'd0;
                    if (code_valid && !recal_pending_next) begin
                        state_next = REUSE;
                    end else begin
                        state_next       = START;
                        bit_index_next   = 3'd5;
                        failed_code_next = 6'd0;
                        error_next       = 1'b0;
                    end
                end

            START:
                if (!sleep)                             state_next = IDLE;
                else if (count == 4'(START_CYCLES - 1)) state_next = RESET;
                else                                    count_next = count + 4'd1;

            RESET:
                if (!sleep) begin
                    state_next = IDLE;
                end else begin
                    state_next = HOLD;
                    count_next = 4'd0;
                end

            HOLD:
                if (!sleep)                            state_next = IDLE;
                else if (count == 4'(HOLD_CYCLES - 1)) state_next = FLIP;
                else                                   count_next = count + 4'd1;

            FLIP:
                if (!sleep) begin
                    state_next = IDLE;
                end else begin
                    if (fail_seen) failed_code_next = trial;
                    if (bit_index != 3'd0) begin
                        state_next     = RESET;
                        bit_index_next = bit_index - 3'd1;
                    end else if (fail_seen && trial == 6'd63) begin
                        // Every code failed: no safe rail, the array stays on VDD
                        state_next         = FAILED;
                        error_next         = 1'b1;
                        code_valid_next    = 1'b0;
                        code_next          = 6'd0;
                        recal_pending_next = recal;
                    end else begin
                        state_next         = FINISH_CODE;
                        code_next          = code_of(failed_code_next);
                        code_valid_next    = 1'b1;
                        recal_pending_next = recal;
                    end
                end

            REUSE:
                if (!sleep)                                   state_next = IDLE;
                else if (count == 4'(REUSE_START_CYCLES - 1)) state_next = FINISH_CODE;
                else                                          count_next = count + 4'd1;

            // The array is still on VDD here, so an early wake needs no switch-back
            FINISH_CODE:
                if (sleep) state_next = FINISH_SWITCH;
                else       state_next = IDLE;

            FINISH_SWITCH:
                if (sleep) state_next = FINISH_FAST;
                else       state_next = WAKE;

            FINISH_FAST:
                if (sleep) state_next = FINISH_BIAS;
                else       state_next = WAKE;

            FINISH_BIAS:
                if (sleep) state_next = HELD;
                else       state_next = WAKE;

            HELD:
                if (!sleep) state_next = WAKE;

            WAKE:
                state_next = IDLE;

            FAILED:
                if (!sleep) state_next = IDLE;

            default:
                state_next = IDLE;
        endcase
    end

    // Output decode of the next state
    always_comb begin
        searching_next = 1'b0;
        case (state_next)
            //                                     ldo cal rst hold rail ok
            START, RESET: begin
                controls_next  = 6'b1_1_1_0_0_1;
                searching_next = 1'b1;
            end
            HOLD, FLIP: begin
                controls_next  = 6'b1_1_0_1_0_1;
                searching_next = 1'b1;
            end
            REUSE:              controls_next = 6'b1_1_0_0_0_1;
            FINISH_CODE:        controls_next = 6'b1_1_0_0_0_0;
            FINISH_SWITCH,
            FINISH_FAST:        controls_next = 6'b1_1_0_0_1_0;
            FINISH_BIAS, HELD:  controls_next = 6'b1_0_0_0_1_0;
            WAKE:               controls_next = 6'b1_0_0_0_0_0;
            default:            controls_next = 6'b0_0_0_0_0_1;
        endcase
    end

    // State and outputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            count         <= 4'd0;
            bit_index     <= 3'd5;
            failed_code   <= 6'd0;
            code          <= 6'd0;
            code_valid    <= 1'b0;
            recal_pending <= 1'b0;
            error         <= 1'b0;
            ready         <= 1'b0;
            rail_code     <= 6'd0;
            ldo_en        <= 1'b0;
            cal_en        <= 1'b0;
            canary_rst    <= 1'b0;
            canary_hold   <= 1'b0;
            to_rail       <= 1'b0;
            // Low in reset, because the array may still be switching back from the rail
            array_ok      <= 1'b0;
        end else begin
            state         <= state_next;
            count         <= count_next;
            bit_index     <= bit_index_next;
            failed_code   <= failed_code_next;
            code          <= code_next;
            code_valid    <= code_valid_next;
            recal_pending <= recal_pending_next;
            error         <= error_next;

            ready     <= state_next == HELD;
            {ldo_en, cal_en, canary_rst, canary_hold, to_rail, array_ok} <= controls_next;
            rail_code <= searching_next ? trial_of(failed_code_next, bit_index_next) : code_next;
        end
    end

endmodule
