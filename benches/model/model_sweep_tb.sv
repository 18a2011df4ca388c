// ----------------------------------------------------------------------------
// model_sweep_tb.sv  Amplitude sweep of the model with fitted parameters
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Plusargs: +thl=CODE, +count=N amplitudes from 1.8 uA to 1.8 mA, equal
// steps in log. Each pulse prints one line:
//   pulse INDEX AMPLITUDE_A STOP1_NS STOP2_NS STOP3_NS STOP1_EDGES
// with -1 for a stop that did not come.
module model_sweep_tb;

    localparam real PERIOD  = 10.0;
    localparam real SPACING = 60.0;

    logic       clk = 1'b0;
    logic       pd = 1'b1;
    logic [5:0] thl = 6'd14;
    logic [5:0] thu = 6'd30;
    logic [3:0] bias_cycles = 4'd4;
    logic [4:0] amp_cycles = 5'd18;
    real        inp = 0.0, inn = 0.0, iref = 10.0e-6;
    real        vdda = 1.2, vssa = 0.0, vddd = 1.2, vssd = 0.0;
    logic       stop1, stop2, stop3, ready;

    // parameter overrides written by the characterisation
    rx_model #(
`include "model_parameters.svh"
    ) dut (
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

    always #(PERIOD / 2.0) clk = !clk;

    // ------------------------------------------------------------------------
    // Stop monitors
    // ------------------------------------------------------------------------

    real start = 0.0;
    real stop1_at, stop2_at, stop3_at;
    int  stop1_edges;

    task automatic clear_stops();
        stop1_at    = -1.0;
        stop2_at    = -1.0;
        stop3_at    = -1.0;
        stop1_edges = 0;
    endtask

    always @(posedge stop1) begin
        stop1_edges++;
        if (stop1_at < 0.0) stop1_at = $realtime - start;
    end
    always @(posedge stop2) if (stop1_at >= 0.0 && stop2_at < 0.0) stop2_at = $realtime - start;
    always @(posedge stop3) if (stop1_at >= 0.0 && stop3_at < 0.0) stop3_at = $realtime - start;

    // ------------------------------------------------------------------------
    // Sweep
    // ------------------------------------------------------------------------

    initial begin
        int  code, count;
        real amplitude;

        if (!$value$plusargs("thl=%d", code))   code  = 14;
        if (!$value$plusargs("count=%d", count)) count = 13;
        if (count < 2 || code < 0 || code > 63) begin
            $display("model_sweep_tb: bad plusargs, thl %0d count %0d", code, count);
            $finish;
        end
        thl = code;

        #(5.5 * PERIOD);
        pd = 1'b0;
        wait (ready === 1'b1);
        #(3 * PERIOD);

        for (int index = 0; index < count; index++) begin
            amplitude = 1.8e-6 * 10.0 ** (3.0 * index / (count - 1));
            clear_stops();
            start = $realtime;
            inp = amplitude;
            #3.0;
            inp = 0.0;
            #(SPACING - 3.0);
            $display("pulse %0d %e %0.4f %0.4f %0.4f %0d", index, amplitude,
                     stop1_at, stop2_at, stop3_at, stop1_edges);
        end
        $display("sweep done");
        $finish;
    end

    // a hung sweep prints no done line
    initial begin
        #1.0e6;
        $display("model_sweep_tb: time-out");
        $finish;
    end

endmodule
