// ----------------------------------------------------------------------------
// rx_model.sv  Real-number model of the receiver macro
// ----------------------------------------------------------------------------

// inp and inn carry the currents into the two inputs in amperes, as levels,
// and the chain amplifies their difference. The model moves the current to
// each new level over transition_time, so the bench pulse of amplitude A is
// inp = A for 3 ns, then inp = 0. Supplies are in volts.
// Parameters are in SI units with their tt values; delays are converted to
// the 1 ns time unit.
//
// The comparator, overload and skew terms are fitted to the stop1, width and
// rise columns of the walk run at tt with rx_core extracted. With them the
// model gives 1.585 ns of stop1 walk at thl 14 (sequencer_bench, model)
// against 1.584 ns from the transistors. The fit is no characterisation, and
// the parameters of the other corners are not set.

`timescale 1ns / 1ps

module rx_model #(
    // photodiode and chain
    parameter real transition_time      = 1.5e-9,    // s, bench pulse edge
    parameter real transimpedance       = 52.7e3,    // Ohm, 94.44 dBOhm (chain_ac, tt, extracted)
    parameter real chain_bandwidth      = 411.0e6,   // Hz (chain_ac, tt, extracted)
    parameter real chain_damping        = 0.546,     // 0.79 dB of peaking (chain_ac, tt, extracted)
    parameter real output_limit         = 1.0,       // V, estimate of the chain output swing
    parameter real overload_current     = 100.0e-6,  // A, fitted (walk, tt)
    parameter real recovery_time        = 0.15e-9,   // s, fitted (walk, tt)
    parameter real chain_offset         = 0.0,       // V at the chain output before correction
    parameter real offset_time_constant = 25.0e-9,   // s while acquiring, design target
    parameter real correction_range     = 0.12,      // V, design target

    // thresholds and comparators
    parameter real threshold_step       = 3.016e-3,  // V a code, 190 mV over 63 codes
    parameter real iref_nominal         = 10.0e-6,   // A
    parameter real hysteresis           = 3.0e-3,    // V at the chain output, landed comparator
    parameter real comparator_gbw       = 14.0e9,    // Hz, fitted (walk, tt)
    parameter real comparator_swing     = 0.6,       // V, half of vddd
    parameter real comparator_delay     = 0.625e-9,  // s, fitted (walk, tt)
    parameter real upper_skew           = 50.0e-12,  // s, fitted (walk, tt)

    // stop logic, mask latch and wake-up; cell delays from the kit's typical
    // Liberty at 1.20 V and 25 C with estimated loads
    parameter real delay_cell_delay     = 0.16e-9,   // s, dlygate4sd1
    parameter real gate_delay           = 0.22e-9,   // s, and2 and buf_4 into 50 fF
    parameter real latch_delay          = 0.24e-9,   // s, dlhq
    parameter real enable_delay         = 0.42e-9,   // s, dlygate4sd3
    parameter real pd_timeout           = 70.0e-9,   // s, rppd and MIM of the timeout
    parameter real bias_settle_time     = 31.2e-9,   // s to 1 % (rx_bias_tb, tt, schematic)
    parameter real supply_minimum       = 1.0        // V, below it the model does nothing
) (
    input  real        inp,
    input  real        inn,
    input  real        iref,
    input  logic       pd,
    input  logic       clk,
    input  logic [5:0] thl,
    input  logic [5:0] thu,
    input  logic [3:0] bias_cycles,
    input  logic [4:0] amp_cycles,
    output logic       stop1,
    output logic       stop2,
    output logic       stop3,
    output logic       ready,
    input  real        vdda,
    input  real        vssa,
    input  real        vddd,
    input  real        vssd
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam real PI            = 3.14159265358979;
    localparam real NS            = 1.0e9;
    localparam real FAST_STEP     = 5.0e-12;
    localparam real SLOW_STEP     = 1.0e-9;

    // natural frequency of the chain's pole pair from its -3 dB bandwidth
    localparam real SHAPE         = 1.0 - 2.0 * chain_damping * chain_damping;
    localparam real OMEGA_N       = 2.0 * PI * chain_bandwidth / $sqrt(SHAPE + $sqrt(SHAPE * SHAPE + 1.0));
    localparam real OMEGA_U       = 2.0 * PI * comparator_gbw;

    // the pole pair has decayed by e^-20 this long after the input settles
    localparam real SETTLE_WINDOW = 20.0 / (chain_damping * OMEGA_N);

    // ------------------------------------------------------------------------
    // Supplies, bias and enables
    // ------------------------------------------------------------------------

    logic analog_on;
    logic digital_on;
    logic bias_req, amp_req, acquire, unmask_req;
    logic bias_en, amp_en, amp_en_d;
    logic unmasked, unmasked_d;
    logic bias_ready;
    logic chain_on;

    always_comb begin
        analog_on  = (vdda - vssa) >= supply_minimum && iref >= 0.5 * iref_nominal;
        digital_on = (vddd - vssd) >= supply_minimum;
    end

    assign #(enable_delay * NS)       unmasked_d = unmasked;
    assign                            amp_en     = amp_req | unmasked_d;
    assign #(enable_delay * NS)       amp_en_d   = amp_en;
    assign                            bias_en    = bias_req | amp_en_d;
    assign #(bias_settle_time * NS, 0) bias_ready = bias_en & analog_on;
    assign                            chain_on   = amp_en & bias_ready;

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    logic compl, compu;

    rx_sequencer sequencer (
        .clk         (clk),
        .pd          (pd),
        .bias_cycles (bias_cycles),
        .amp_cycles  (amp_cycles),
        .comp_l      (compl),
        .bias_req    (bias_req),
        .amp_req     (amp_req),
        .acquire     (acquire),
        .unmask_req  (unmask_req)
    );

    // ------------------------------------------------------------------------
    // Photocurrent with its edges and overload recovery
    // ------------------------------------------------------------------------

    // A current that falls from overload is held for
    // recovery_time * ln(1 + I / overload_current), the time the TIA clamp
    // takes to give back its charge; this term sets the width growth at
    // large amplitudes.
    real  ramp_from, ramp_to, ramp_start, ramp_length;
    event input_moved;

    function automatic real input_at(input real time_s);
        if (time_s <= ramp_start)
            return ramp_from;
        if (time_s >= ramp_start + ramp_length)
            return ramp_to;
        return ramp_from + (ramp_to - ramp_from) * (time_s - ramp_start) / ramp_length;
    endfunction

    initial begin
        ramp_from   = 0.0;
        ramp_to     = 0.0;
        ramp_start  = 0.0;
        ramp_length = transition_time;
    end

    always @(inp or inn) begin
        real now_s, level, hold;

        now_s = $realtime / NS;
        level = input_at(now_s);
        hold  = 0.0;
        if ((inp - inn) < level && level > 0.0)
            hold = recovery_time * $ln(1.0 + level / overload_current);
        ramp_from   = level;
        ramp_to     = inp - inn;
        ramp_start  = now_s + hold;
        ramp_length = transition_time;
        -> input_moved;
    end

    // ------------------------------------------------------------------------
    // Chain, offset loop and comparators
    // ------------------------------------------------------------------------

    // The chain is a pole pair driven by transimpedance * current. Near an
    // input change it is stepped at FAST_STEP, and while it acquires with a
    // settled input at SLOW_STEP with the pole pair at its DC value. Each
    // comparator integrates its overdrive at comparator_gbw between
    // -comparator_swing and +comparator_swing and decides at zero, so its
    // delay after a ramp crossing is sqrt(2 swing / (2 pi gbw slope)).
    real  chain_v, chain_slope, correction, output_v, busy_until;
    real  level_l, level_u;
    real  preamp_l, preamp_u;
    logic decide_l, decide_u;

    function automatic real limited(input real value);
        if (value > output_limit)  return output_limit;
        if (value < -output_limit) return -output_limit;
        return value;
    endfunction

    function automatic real after(input real delay);
        return delay > 0.0 ? delay * NS : 0.0;
    endfunction

    function automatic real threshold(input logic [5:0] code);
        return code * threshold_step * iref / iref_nominal;
    endfunction

    task automatic comparator_step(input real overdrive, input real step,
                                   inout real preamp, inout logic decided,
                                   output real crossed);
        real previous;

        previous = preamp;
        preamp   = preamp + OMEGA_U * overdrive * step;
        if (preamp > comparator_swing)  preamp = comparator_swing;
        if (preamp < -comparator_swing) preamp = -comparator_swing;
        crossed = -1.0;
        if ((preamp > 0.0) != decided) begin
            decided = (preamp > 0.0);
            crossed = step * preamp / (preamp - previous);
        end
    endtask

    // chain, offset loop and comparators at rest, as when the amplifiers are off
    task automatic clear_chain;
        chain_v     = 0.0;
        chain_slope = 0.0;
        correction  = 0.0;
        output_v    = 0.0;
        preamp_l    = -comparator_swing;
        preamp_u    = -comparator_swing;
        decide_l    = 1'b0;
        decide_u    = 1'b0;
    endtask

    initial begin
        clear_chain();
        compl       = 1'b0;
        compu       = 1'b0;
        busy_until  = 0.0;
    end

    // a threshold change is settled through the fast path
    always @(thl or thu or iref) begin
        busy_until = $realtime / NS + SETTLE_WINDOW;
        -> input_moved;
    end

    always begin : chain_loop
        real now_s, last_s, drive, step, late;
        bit  fast;

        now_s = $realtime / NS;
        fast  = now_s < ramp_start + ramp_length + SETTLE_WINDOW || now_s < busy_until;

        if (!chain_on) begin
            clear_chain();
            compl      <= 1'b0;
            compu      <= 1'b0;
            @(posedge chain_on);
            chain_v = limited(transimpedance * input_at($realtime / NS));
        end else if (!fast && !acquire) begin
            @(input_moved or posedge acquire or negedge chain_on);
        end else begin
            // a slow step ends early when the input moves
            last_s = now_s;
            if (fast) begin
                #(FAST_STEP * NS);
            end else begin
                fork
                    #(SLOW_STEP * NS);
                    @(input_moved or negedge chain_on);
                join_any
                disable fork;
            end
            now_s = $realtime / NS;
            step  = now_s - last_s;
            drive = transimpedance * input_at(now_s - step / 2.0);

            // chain
            if (fast) begin
                chain_slope = chain_slope + (OMEGA_N * OMEGA_N * (drive - chain_v)
                              - 2.0 * chain_damping * OMEGA_N * chain_slope) * step;
                chain_v     = chain_v + chain_slope * step;
                if (chain_v != limited(chain_v)) begin
                    chain_v     = limited(chain_v);
                    chain_slope = 0.0;
                end
            end else begin
                chain_slope = 0.0;
                chain_v     = limited(drive);
            end
            output_v = chain_v + chain_offset - correction;

            // offset loop, integrating only while acquire is high
            if (acquire) begin
                correction = correction + output_v * step / offset_time_constant;
                if (correction > correction_range)  correction = correction_range;
                if (correction < -correction_range) correction = -correction_range;
            end

            // comparators, hysteresis at the chain output
            level_l = threshold(thl) + (decide_l ? -hysteresis : hysteresis) / 2.0;
            level_u = threshold(thu) + (decide_u ? -hysteresis : hysteresis) / 2.0;

            // a decision inside a slow step can lie further back than the
            // comparator delay, and then takes effect at once
            comparator_step(output_v - level_l, step, preamp_l, decide_l, late);
            if (late >= 0.0)
                compl <= #(after(comparator_delay - late)) decide_l;
            comparator_step(output_v - level_u, step, preamp_u, decide_u, late);
            if (late >= 0.0)
                compu <= #(after(comparator_delay + upper_skew - late)) decide_u;
        end
    end

    // ------------------------------------------------------------------------
    // Mask latch, stop gates and buffers
    // ------------------------------------------------------------------------

    logic compl_d, compu_d;
    logic rest, pd_late, mask_gate;

    assign #(delay_cell_delay * NS) compl_d = compl;
    assign #(delay_cell_delay * NS) compu_d = compu;
    assign rest      = !(compl | compu | compl_d | compu_d);
    assign #(pd_timeout * NS) pd_late = pd;
    assign mask_gate = rest | pd_late;

    initial unmasked = 1'b0;

    always @(mask_gate or unmask_req)
        if (mask_gate)
            unmasked <= #(latch_delay * NS) unmask_req;

    logic stop1_gate, stop2_gate, stop3_gate, ready_buffer;

    assign #(gate_delay * NS) stop1_gate =   compl_d & unmasked;
    assign #(gate_delay * NS) stop2_gate = !(compl_d & unmasked);
    assign #(gate_delay * NS) stop3_gate =   compu_d & unmasked;

    // an unpowered digital supply leaves every output unknown
    assign #(gate_delay * NS) ready_buffer = unmasked;

    assign stop1 = digital_on ? stop1_gate   : 1'bx;
    assign stop2 = digital_on ? stop2_gate   : 1'bx;
    assign stop3 = digital_on ? stop3_gate   : 1'bx;
    assign ready = digital_on ? ready_buffer : 1'bx;

endmodule
