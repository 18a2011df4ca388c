// ----------------------------------------------------------------------------
// rx_sequencer_tb.sv  Self-checking sequencer testbench around the model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module rx_sequencer_tb;

    localparam real PERIOD   = 10.0;
    localparam int  MAX_EDGE = 80;
    localparam int  SHOWN    = 20;

    // ------------------------------------------------------------------------
    // Macro and its board
    // ------------------------------------------------------------------------

    logic       clk = 1'b0;
    logic       clock_on = 1'b1;
    logic       pd = 1'b1;
    logic [5:0] thl = 6'd9;
    logic [5:0] thu = 6'd30;
    logic [3:0] bias_cycles = 4'd4;
    logic [4:0] amp_cycles = 5'd18;
    real        inp = 0.0, inn = 0.0, iref = 10.0e-6;
    real        vdda = 1.2, vssa = 0.0, vddd = 1.2, vssd = 0.0;
    logic       stop1, stop2, stop3, ready;

    rx_model dut (
        .inp         (inp),
        .inn         (inn),
        .iref        (iref),
        .pd          (pd),
        .clk         (clk),
        .thl         (thl),
        .thu         (thu),
        .bias_cycles (bias_cycles),
        .amp_cycles  (amp_cycles),
        .stop1       (stop1),
        .stop2       (stop2),
        .stop3       (stop3),
        .ready       (ready),
        .vdda        (vdda),
        .vssa        (vssa),
        .vddd        (vddd),
        .vssd        (vssd)
    );

    // the clock stops low
    always begin
        #(PERIOD / 2.0);
        if (clock_on || clk) clk = !clk;
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int failures = 0;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            if (failures <= SHOWN)
                $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    function automatic bit near(input real value, input real target, input real tolerance);
        return value >= target - tolerance && value <= target + tolerance;
    endfunction

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------

    // clock edges counted from pd release
    int  edges;
    real edge_at [0:MAX_EDGE];

    always @(negedge pd) edges = 0;

    always @(posedge clk)
        if (!pd) begin
            edges++;
            if (edges <= MAX_EDGE) edge_at[edges] = $realtime;
        end

    // sequencer outputs, their rise and fall times and counts since release
    real bias_rise, amp_rise, acquire_rise, acquire_fall, unmask_rise, ready_rise;
    int  bias_rises, amp_rises, acquire_rises, acquire_falls, unmask_rises, ready_rises;

    always @(negedge pd) begin
        bias_rises = 0;  amp_rises = 0;  acquire_rises = 0;
        acquire_falls = 0;  unmask_rises = 0;  ready_rises = 0;
    end

    always @(posedge dut.bias_req)   begin bias_rise    = $realtime; bias_rises++;    end
    always @(posedge dut.amp_req)    begin amp_rise     = $realtime; amp_rises++;     end
    always @(posedge dut.acquire)    begin acquire_rise = $realtime; acquire_rises++; end
    always @(negedge dut.acquire)    begin acquire_fall = $realtime; acquire_falls++; end
    always @(posedge dut.unmask_req) begin unmask_rise  = $realtime; unmask_rises++;  end
    always @(posedge ready)          begin ready_rise   = $realtime; ready_rises++;   end

    // A stop edge counts as masked once ready has been low for 0.1 ns. The
    // forced close of the latch after the pd timeout ends a resting stop1
    // with a stop2 edge at the same instant as ready falls; that edge is the
    // designed behaviour and is checked on its own.
    int  stop1_edges, stop2_edges, stop3_edges, masked_edges;
    real ready_fall, stop1_at, stop2_at, stop3_at;
    bit  watching = 1'b0;

    always @(negedge ready) ready_fall = $realtime;

    function automatic bit masked();
        return ready !== 1'b1 && $realtime - ready_fall > 0.1;
    endfunction

    always @(posedge stop1) if (watching) begin stop1_edges++; stop1_at = $realtime; if (masked()) masked_edges++; end
    always @(posedge stop2) if (watching) begin stop2_edges++; stop2_at = $realtime; if (masked()) masked_edges++; end
    always @(posedge stop3) if (watching) begin stop3_edges++; stop3_at = $realtime; if (masked()) masked_edges++; end

    task automatic clear_stops();
        stop1_edges = 0;
        stop2_edges = 0;
        stop3_edges = 0;
    endtask

    // ------------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------------

    // bench pulse: 1.5 ns edges from the model, 1.5 ns at the top
    task automatic pulse(input real amplitude);
        inp = amplitude;
        #3.0;
        inp = 0.0;
    endtask

    task automatic wait_edge(input int count);
        repeat (count) @(posedge clk);
    endtask

    // pd moves a fixed-seed time after a clock edge, never on one
    int  seed = 20261220;
    real release_at;

    task automatic release_pd();
        @(posedge clk);
        #(1.0 + ($urandom(seed) % 800) / 100.0);
        seed++;
        pd = 1'b0;
        release_at = $realtime;
    endtask

    task automatic assert_pd();
        #3.0;
        pd = 1'b1;
    endtask

    function automatic int least_one(input int value);
        return value < 1 ? 1 : value;
    endfunction

    task automatic sequencer_outputs_low(input string where);
        check(dut.bias_req === 1'b0 && dut.amp_req === 1'b0 && dut.acquire === 1'b0
              && dut.unmask_req === 1'b0, {"sequencer outputs not low after pd, ", where});
    endtask

    // ------------------------------------------------------------------------
    // Wake-up at every count
    // ------------------------------------------------------------------------

    // With a quiet comp_l, bias_req rises at the third clock edge after pd
    // release, amp_req and acquire B edges later, acquire falls A + 1 edges
    // after that (one edge for arming the freeze), and unmask_req rises one
    // edge later, where B and A are the counts with 0 read as 1.
    task automatic wake_and_check(input int bias_code, input int amp_code);
        int    b, a;
        string where;

        b = least_one(bias_code);
        a = least_one(amp_code);
        $sformat(where, "bias_cycles %0d amp_cycles %0d", bias_code, amp_code);

        bias_cycles = bias_code;
        amp_cycles  = amp_code;
        release_pd();

        fork
            wait (ready === 1'b1);
            #((b + a + 8) * PERIOD);
        join_any
        disable fork;
        #1.0;

        check(ready === 1'b1, {"ready never rose, ", where});
        check(bias_rises == 1 && amp_rises == 1 && acquire_rises == 1
              && acquire_falls == 1 && unmask_rises == 1 && ready_rises == 1,
              {"sequencer output toggled other than once, ", where});
        check(near(bias_rise, edge_at[3], 0.01), {"bias_req not at edge 3, ", where});
        check(near(amp_rise, edge_at[3 + b], 0.01), {"amp_req not at edge 3 + B, ", where});
        check(near(acquire_rise, edge_at[3 + b], 0.01), {"acquire not with amp_req, ", where});
        check(near(acquire_fall, edge_at[4 + b + a], 0.01), {"acquire not held A + 1 edges, ", where});
        check(near(unmask_rise, edge_at[5 + b + a], 0.01), {"unmask_req not one edge after hold, ", where});
        check(ready_rise > unmask_rise && ready_rise < unmask_rise + 1.0,
              {"ready not within 1 ns of unmask_req, ", where});
        check(dut.bias_req === 1'b1 && dut.amp_req === 1'b1 && dut.acquire === 1'b0,
              {"enables not held in ready, ", where});
        if (bias_code == 4 && amp_code == 18)
            $display("wake-up at 4 and 18 cycles: ready %0.2f ns after pd release", ready_rise - release_at);
    endtask

    task automatic test_every_count();
        for (int bias_code = 0; bias_code < 16; bias_code++)
            for (int amp_code = 0; amp_code < 32; amp_code++) begin
                wake_and_check(bias_code, amp_code);
                assert_pd();
                #1.0;
                sequencer_outputs_low("after a wake");
                #(10 * PERIOD);
            end
        $display("wake-up checked at all %0d count pairs", 16 * 32);
    endtask

    // ------------------------------------------------------------------------
    // Power-down in each state
    // ------------------------------------------------------------------------

    // edge after pd release at which pd rises, for each state at 4 and 18
    task automatic powerdown_at(input int edge_index, input string state, input bit [3:0] outputs);
        bias_cycles = 4;
        amp_cycles  = 18;
        release_pd();
        wait_edge(edge_index);
        #1.0;
        check({dut.bias_req, dut.amp_req, dut.acquire, dut.unmask_req} === outputs,
              {"not in the expected outputs before pd, ", state});
        pd = 1'b1;
        #0.5;
        sequencer_outputs_low(state);
        #2.0;
        check(ready === 1'b0, {"ready not low 2.5 ns after pd, ", state});
        check(dut.amp_en === 1'b0 && dut.bias_en === 1'b0, {"enables not low 2.5 ns after pd, ", state});
        wait_edge(5);
        sequencer_outputs_low({state, ", five edges later"});
        #(10 * PERIOD);
    endtask

    task automatic test_powerdown_states();
        powerdown_at(1,  "synchroniser",         4'b0000);
        powerdown_at(2,  "synchroniser, second", 4'b0000);
        powerdown_at(3,  "bias",                 4'b1000);
        powerdown_at(6,  "bias, last edge",      4'b1000);
        powerdown_at(7,  "acquisition",          4'b1110);
        powerdown_at(17, "acquisition, armed",   4'b1110);
        powerdown_at(26, "hold",                 4'b1100);
        powerdown_at(27, "ready",                4'b1101);

        // acquisition stalled by a comp_l that the loop cannot bring low
        bias_cycles = 4;
        amp_cycles  = 18;
        release_pd();
        inp = 3.0e-6;
        wait_edge(40);
        #1.0;
        check(dut.compl === 1'b1 && dut.sequencer.state == 3'd2 && !dut.sequencer.armed,
              "comp_l high did not stall acquisition unarmed");
        check(dut.acquire === 1'b1, "loop frozen while unarmed");
        pd = 1'b1;
        #0.5;
        sequencer_outputs_low("acquisition, stalled");
        #(10 * PERIOD);
        inp = 0.0;
        #(10 * PERIOD);

        // acquisition frozen by an echo after arming
        release_pd();
        wait_edge(19);
        #1.0;
        fork
            pulse(9.0e-6);
            begin
                wait (dut.compl === 1'b1);
                #0.5;
                check(dut.acquire === 1'b0 && dut.amp_req === 1'b1, "echo did not freeze the loop");
                pd = 1'b1;
                #0.5;
                sequencer_outputs_low("acquisition, frozen");
            end
        join
        #(10 * PERIOD);
        check(ready === 1'b0 && dut.bias_en === 1'b0, "frozen power-down did not complete");
        $display("power-down checked in 10 states");
    endtask

    // ------------------------------------------------------------------------
    // pd during a pulse
    // ------------------------------------------------------------------------

    task automatic test_pd_in_pulse();
        real width_alone, width_cut;

        bias_cycles = 4;
        amp_cycles  = 18;
        release_pd();
        wait (ready === 1'b1);
        wait_edge(3);

        // reference pulse
        clear_stops();
        pulse(100.0e-6);
        #30.0;
        width_alone = stop2_at - stop1_at;
        check(stop1_edges == 1 && stop2_edges == 1 && stop3_edges == 1, "reference pulse not one stop each");

        // pd 1 ns after stop1, while comp L is high
        clear_stops();
        fork
            pulse(100.0e-6);
            begin
                wait (stop1 === 1'b1);
                #1.0;
                pd = 1'b1;
            end
        join
        #0.5;
        sequencer_outputs_low("pd during a pulse");
        check(ready === 1'b1, "ready fell while comp L was high");
        #30.0;
        width_cut = stop2_at - stop1_at;
        check(stop1_edges == 1 && stop2_edges == 1, "pulse cut by pd");
        check(near(width_cut, width_alone, 0.01), "width changed by pd");
        check(ready === 1'b0, "ready still high after the pulse");
        check(ready_fall > stop2_at, "ready fell before stop2");

        // pulses in power-down
        clear_stops();
        pulse(100.0e-6);
        #30.0;
        check(stop1_edges == 0 && stop2_edges == 0 && stop3_edges == 0, "stop edge in power-down");
        #(10 * PERIOD);
        $display("pd during a pulse: width %0.3f ns alone, %0.3f ns cut", width_alone, width_cut);
    endtask

    // ------------------------------------------------------------------------
    // Pulse straddling unmask_req
    // ------------------------------------------------------------------------

    task automatic test_unmask_in_pulse();
        real rest_at;

        bias_cycles = 4;
        amp_cycles  = 18;
        release_pd();
        wait_edge(4 + 4 + 18);
        #(PERIOD - 3.0);
        clear_stops();
        fork
            pulse(100.0e-6);
            begin
                wait (dut.unmask_req === 1'b1);
                check(dut.compl === 1'b1, "pulse did not straddle unmask_req");
                wait (dut.compl_d === 1'b0);
                rest_at = $realtime;
            end
        join
        wait (ready === 1'b1);
        #0.1;
        check(ready_rise > rest_at, "ready rose before the comparators rested");
        #30.0;
        check(stop1_edges == 0 && stop2_edges == 0 && stop3_edges == 0, "straddling pulse gave a stop edge");
        assert_pd();
        #(12 * PERIOD);
        $display("pulse across unmask_req: ready %0.2f ns after comp L rested", ready_rise - rest_at);
    endtask

    // ------------------------------------------------------------------------
    // Comparator held high through power-down, clock stopped
    // ------------------------------------------------------------------------

    task automatic test_held_comparator();
        real pd_at;

        bias_cycles = 4;
        amp_cycles  = 18;
        release_pd();
        wait (ready === 1'b1);
        wait_edge(3);

        // a current held past the correction range keeps comp L high
        inp = 6.0e-6;
        #20.0;
        check(stop1 === 1'b1 && dut.compl === 1'b1, "held current did not hold stop1");
        @(negedge clk);
        clock_on = 1'b0;
        #(3 * PERIOD);
        clear_stops();
        pd_at = $realtime;
        pd = 1'b1;
        #0.5;
        sequencer_outputs_low("comparator held, clock stopped");
        check(ready === 1'b1, "latch closed with comp L high before the timeout");
        wait (ready === 1'b0 || $realtime > pd_at + 200.0);
        check(ready === 1'b0 && near($realtime - pd_at, 70.0, 2.0), "ready not low at the pd timeout");
        #5.0;
        check(dut.amp_en === 1'b0 && dut.bias_en === 1'b0, "enables not low after the timeout");
        check(stop1 === 1'b0 && stop2 === 1'b1 && stop3 === 1'b0, "stops not masked after the timeout");
        check(stop1_edges == 0 && stop3_edges == 0 && stop2_edges <= 1, "stop edge after the timeout");
        check(clk === 1'b0, "clock ran");
        $display("comparator held high: ready fell %0.2f ns after pd with the clock stopped", ready_fall - pd_at);

        inp = 0.0;
        #(10 * PERIOD);
        clock_on = 1'b1;
        #(10 * PERIOD);
    endtask

    // ------------------------------------------------------------------------
    // Freeze and arming of the offset loop
    // ------------------------------------------------------------------------

    task automatic test_offset_loop();
        real held, arm_at, settle;
        int  hold_edge, arm_edge;

        bias_cycles = 4;
        amp_cycles  = 18;

        // comp L high across the midpoint: the loop keeps acquiring and
        // the late half waits for comp L to rest
        release_pd();
        wait_edge(3 + 4 + 8);
        #1.0;
        inp = 1.6e-6;
        wait (dut.compl === 1'b1);
        fork
            begin
                wait (dut.sequencer.armed === 1'b1);
                arm_at = $realtime;
                arm_edge = edges;
            end
            begin
                while (dut.sequencer.armed !== 1'b1) begin
                    @(dut.acquire or dut.sequencer.armed);
                    if (dut.sequencer.armed !== 1'b1)
                        check(dut.acquire === 1'b1, "loop frozen before arming");
                end
            end
        join
        check(dut.compl === 1'b0, "armed while comp L was high");
        wait (dut.acquire === 1'b0);
        hold_edge = edges;
        check(hold_edge == arm_edge + 9, "late half not 9 edges after arming");
        check(arm_edge > 3 + 4 + 10, "comp L high did not delay the arming");
        settle = dut.output_v * 1.0e3;
        check(settle < 2.0 && settle > -2.0, "chain output not within 2 mV at the end of acquisition");
        wait (ready === 1'b1);
        $display("offset loop: armed at edge %0d, hold at edge %0d, chain output %0.3f mV at hold",
                 arm_edge, hold_edge, settle);
        assert_pd();
        inp = 0.0;
        #(12 * PERIOD);

        // once armed, an echo freezes the loop to the end of acquisition,
        // and the count runs on
        release_pd();
        wait_edge(3 + 4 + 12);
        #1.0;
        check(dut.sequencer.armed === 1'b1 && dut.acquire === 1'b1, "not armed in the late half");
        held = dut.correction;
        fork
            pulse(9.0e-6);
            begin
                wait (dut.compl === 1'b1);
                #0.5;
                check(dut.acquire === 1'b0, "echo did not freeze the loop");
                held = dut.correction;
                wait (dut.compl === 1'b0);
            end
        join
        fork
            begin
                @(posedge dut.acquire);
                check(dut.sequencer.state != 3'd2, "freeze released before the hold");
            end
            wait (dut.sequencer.state == 3'd3);
        join_any
        disable fork;
        #0.1;
        check(dut.acquire === 1'b0, "loop not held at the hold edge");
        check(dut.correction == held, "correction moved during the freeze");
        check(edges == 4 + 4 + 18, "freeze moved the hold edge");

        // an echo early in acquisition, before arming, does not freeze
        assert_pd();
        #(12 * PERIOD);
        release_pd();
        wait_edge(3 + 4 + 2);
        #1.0;
        fork
            pulse(9.0e-6);
            begin
                wait (dut.compl === 1'b1);
                #0.5;
                check(dut.acquire === 1'b1, "echo froze the loop before arming");
            end
        join
        wait (ready === 1'b1);
        assert_pd();
        #(12 * PERIOD);
        $display("offset loop freeze and arming checked");
    endtask

    // ------------------------------------------------------------------------
    // Stops of the model over the amplitude sweep
    // ------------------------------------------------------------------------

    task automatic test_sweep();
        real amplitude [0:12] = '{1.8e-6, 3.2009e-6, 5.6921e-6, 10.122e-6, 18.0e-6, 32.009e-6,
                                   56.921e-6, 101.22e-6, 180.0e-6, 320.09e-6, 569.21e-6,
                                   1.0122e-3, 1.8e-3};
        real start, delay, first, last, width, width_last, rise, rise_last;

        thl = 14;
        thu = 30;
        bias_cycles = 4;
        amp_cycles  = 18;
        release_pd();
        wait (ready === 1'b1);
        wait_edge(3);

        width_last = 0.0;
        rise_last  = 1.0e9;
        for (int index = 0; index < 13; index++) begin
            clear_stops();
            start = $realtime;
            pulse(amplitude[index]);
            #60.0;
            delay = stop1_at - start;
            width = stop2_at - stop1_at;
            rise  = stop3_at - stop1_at;
            if (index == 0)  first = delay;
            if (index == 12) last  = delay;
            check(stop1_edges == 1 && stop2_edges == 1, "sweep pulse not one stop1 and one stop2");
            check(width >= width_last, "width fell with amplitude");
            width_last = width;
            if (stop3_edges == 1) begin
                check(rise <= rise_last, "rise time grew with amplitude");
                rise_last = rise;
                $display("model %9.2f uA: stop1 %6.3f ns, width %6.3f ns, rise %6.3f ns",
                         amplitude[index] * 1.0e6, delay, width, rise);
            end else begin
                check(stop3_edges == 0, "more than one stop3");
                $display("model %9.2f uA: stop1 %6.3f ns, width %6.3f ns, no stop3",
                         amplitude[index] * 1.0e6, delay, width);
            end
        end
        $display("model stop1 walk %0.3f ns at thl 14 (model, tt parameters)", first - last);

        assert_pd();
        thl = 9;
        #(12 * PERIOD);
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    initial begin
        masked_edges = 0;
        ready_fall   = 0.0;
        clear_stops();
        #(20 * PERIOD);
        check(ready === 1'b0 && stop1 === 1'b0 && stop2 === 1'b1 && stop3 === 1'b0,
              "outputs not masked at power-up with pd high");
        watching = 1'b1;

        test_every_count();
        test_powerdown_states();
        test_pd_in_pulse();
        test_unmask_in_pulse();
        test_held_comparator();
        test_offset_loop();
        test_sweep();

        check(masked_edges == 0, "stop edge while ready was low");
        $display("masked stop edges: %0d", masked_edges);
        $display("failures = %0d", failures);
        $finish;
    end

    // a hung test counts as a failure
    initial begin
        #2.0e6;
        failures++;
        $display("FAIL: time-out at %0.1f ns", $realtime);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
