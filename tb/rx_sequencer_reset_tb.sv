// ----------------------------------------------------------------------------
// rx_sequencer_reset_tb.sv  Unknown outputs after pd in every state
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module rx_sequencer_reset_tb;

    localparam real PERIOD = 10.0;

    logic       clk = 1'b0;
    logic       pd = 1'b0;
    logic       comp_l = 1'b0;
    logic [3:0] bias_cycles = 4'd4;
    logic [4:0] amp_cycles = 5'd18;
    logic       bias_req, amp_req, acquire, unmask_req;

    rx_sequencer dut (
        .clk         (clk),
        .pd          (pd),
        .bias_cycles (bias_cycles),
        .amp_cycles  (amp_cycles),
        .comp_l      (comp_l),
        .bias_req    (bias_req),
        .amp_req     (amp_req),
        .acquire     (acquire),
        .unmask_req  (unmask_req)
    );

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int unknown_outputs = 0;
    int checks = 0;

    task automatic check_known(input string where);
        logic [3:0] outputs;

        outputs = {bias_req, amp_req, acquire, unmask_req};
        checks++;
        for (int index = 0; index < 4; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                unknown_outputs++;
                $display("unknown output %b at %0.3f ns, %s", outputs, $realtime, where);
            end
    endtask

    // one clock cycle, driven by hand so that it can stop at any time
    task automatic cycle();
        #(PERIOD / 2.0) clk = 1'b1;
        #(PERIOD / 2.0) clk = 1'b0;
    endtask

    // pd rises between edges with the clock stopped, then the clock runs
    // with comp_l unknown, as from an unpowered comparator
    task automatic interrupt(input string state);
        #2.0;
        pd = 1'b1;
        #0.1;
        check_known({state, ", at pd"});
        #(3 * PERIOD);
        check_known({state, ", clock stopped"});
        comp_l = 1'bx;
        repeat (3) cycle();
        check_known({state, ", clock running"});
        comp_l = 1'b0;
        repeat (2) cycle();
    endtask

    task automatic run_to(input int cycles, input bit comp_high, input string state);
        bias_cycles = 4;
        amp_cycles  = 18;
        pd = 1'b0;
        repeat (cycles) begin
            comp_l = comp_high && dut.state == 3'd2;
            cycle();
        end
        interrupt(state);
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    // At 4 and 18 cycles the state after n clock cycles from release is:
    // 1 and 2 synchroniser, 3 to 6 bias, 7 to 25 acquisition (armed from
    // 17), 26 hold, 27 on ready.
    initial begin
        // power-up with every register unknown, clock stopped
        #1.0;
        interrupt("power-up");

        run_to(1,  1'b0, "synchroniser");
        run_to(2,  1'b0, "synchroniser, second stage");
        run_to(3,  1'b0, "bias");
        run_to(6,  1'b0, "bias, last cycle");
        run_to(7,  1'b0, "acquisition");
        run_to(17, 1'b0, "acquisition, armed");
        run_to(30, 1'b1, "acquisition, stalled by comp_l");
        run_to(26, 1'b0, "hold");
        run_to(27, 1'b0, "ready");
        run_to(40, 1'b0, "ready, later");

        // armed, then frozen by comp_l
        bias_cycles = 4;
        amp_cycles  = 18;
        pd = 1'b0;
        repeat (20) cycle();
        comp_l = 1'b1;
        cycle();
        interrupt("acquisition, frozen");

        // every count pair, pd at the midpoint of acquisition
        for (int bias_code = 0; bias_code < 16; bias_code++)
            for (int amp_code = 0; amp_code < 32; amp_code++) begin
                bias_cycles = bias_code;
                amp_cycles  = amp_code;
                pd = 1'b0;
                repeat (3 + bias_code + amp_code / 2 + 1) cycle();
                #2.0;
                pd = 1'b1;
                #0.1;
                check_known("count sweep");
                cycle();
            end

        $display("%0d checks of the four outputs", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
