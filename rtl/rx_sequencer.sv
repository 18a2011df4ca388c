// ----------------------------------------------------------------------------
// rx_sequencer.sv  Power-up order and offset acquisition control
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module rx_sequencer (
    input  logic       clk,
    input  logic       pd,
    input  logic [3:0] bias_cycles,
    input  logic [4:0] amp_cycles,
    input  logic       comp_l,
    output logic       bias_req,
    output logic       amp_req,
    output logic       acquire,
    output logic       unmask_req
);

    typedef enum logic [2:0] {
        OFF,
        BIAS,
        ACQ,
        HOLD,
        READY
    } state_t;

    state_t     state;
    logic [1:0] wake_sync;
    logic [1:0] quiet;
    logic [4:0] count;
    logic [5:0] count_next;
    logic       armed;
    logic       frozen;
    logic       late;
    logic       quiet_clear;

    // pd release through two flip-flops
    always_ff @(posedge clk or posedge pd) begin
        if (pd) wake_sync <= 2'b00;
        else    wake_sync <= {wake_sync[0], 1'b1};
    end

    // comp_l quiet for two clock edges
    // comp_l clears the chain at once, so a freeze starts as soon as
    // comp_l rises, not at the next clock edge.
    assign quiet_clear = pd | comp_l;

    always_ff @(posedge clk or posedge quiet_clear) begin
        if (quiet_clear) quiet <= 2'b00;
        else             quiet <= {quiet[0], 1'b1};
    end

    // phase counter
    assign count_next = {1'b0, count} + 6'd1;
    assign late       = (state == ACQ) && (count >= {1'b0, amp_cycles[4:1]});

    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            state <= OFF;
            count  <= '0;
            armed  <= 1'b0;
            frozen <= 1'b0;
        end else begin
            case (state)
                OFF: begin
                    if (wake_sync[1]) begin
                        state <= BIAS;
                        count <= '0;
                    end
                end

                BIAS: begin
                    if (count_next >= {2'b00, bias_cycles}) begin
                        state <= ACQ;
                        count <= '0;
                    end else begin
                        count <= count_next[4:0];
                    end
                end

                // The second half only counts once comp_l has been seen
                // low in it, so an offset that holds comp_l high keeps
                // the loop acquiring instead of freezing it.
                // An echo after arming keeps the loop held to the hold
                // edge. The echo drives the sense amplifier towards its
                // rail, and reconnecting the hold capacitor to it would
                // step the correction.
                ACQ: begin
                    if (late && quiet[1]) armed <= 1'b1;
                    if (armed && !quiet[1]) frozen <= 1'b1;
                    if (!late || armed) begin
                        if (count_next >= {1'b0, amp_cycles}) begin
                            state <= HOLD;
                            count <= '0;
                        end else begin
                            count <= count_next[4:0];
                        end
                    end
                end

                HOLD:    state <= READY;
                READY:   state <= READY;
                default: state <= OFF;
            endcase
        end
    end

    // outputs
    assign bias_req   = (state != OFF);
    assign amp_req    = (state == ACQ) || (state == HOLD) || (state == READY);
    assign acquire    = (state == ACQ) && !frozen && !(armed && !quiet[1]);
    assign unmask_req = (state == READY);

endmodule
