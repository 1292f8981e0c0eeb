// ----------------------------------------------------------------------------
// hullclock_plant.sv  oscillator, loop and calibration path seen by the logic
// ----------------------------------------------------------------------------
`timescale 1ps / 1fs

module hullclock_plant (
    input  logic       clk,
    input  logic       en,
    input  logic       hold,
    input  logic       cal_en,
    input  logic [5:0] bcd,
    input  logic [3:0] bcc,
    input  logic [2:0] bct,
    input  logic [3:0] icp,
    input  logic [5:0] code,
    input  logic       track_en,
    output logic       count_clk,
    output logic       lk,
    output logic       lkfb,
    output logic       cmp,
    output logic       tune_high,
    output logic       tune_low
);

    // inner window of the vtune monitor, fractions of vdd
    localparam real MONITOR_HIGH = 0.68;
    localparam real MONITOR_LOW  = 0.32;

    // The plant's samplers flag at 489 ps at every set. The transistor
    // samplers flag a larger offset at ss and tt, and at ff, where the delay
    // cells are fastest, one whose bracket on the pfd bench's grid holds it.
    localparam real SAMPLER_S = 489e-12;

    // bank_cd's major carry, the step between codes 31 and 32
    localparam int  CARRY_LOW = 31;

    // ------------------------------------------------------------------------
    // corner values, from the generated files
    // ------------------------------------------------------------------------

    string  corner_name;
    real    vdd, fref, band_step, icp_per_code, r1, c1, c2;
    real    window_low, window_high, vtune_lock;
    real    temp_ref, temp_slope, carry_step;
    real    ct_step_codes, cc_pair_codes, preset_tau;
    real    h2_peak_mv, h2_contrast_mv, comparator_offset_mv, dac_step_mv, amp_tau, oscillator_start;
    integer ratio, band_code, bcc_ref, bct_ref, h2_peak_pair, curve_points;
    real    curve_v [0:31];
    real    curve_f [0:31];

    `include "plant_tt.svh"
    `include "plant_ss.svh"
    `include "plant_ff.svh"

    // ------------------------------------------------------------------------
    // knobs of the cases
    // ------------------------------------------------------------------------

    real offset_hz;       // added to the carrier
    real count_scale;     // count clock against carrier / 64
    bit  stopped;         // oscillator stopped
    bit  flat_h2;         // no second harmonic reaches the comparator
    real cc_pair_override;
    real temperature;     // degrees C, the curve's own at restart
    bit  monitor_off;     // window monitor outputs held low

    // ------------------------------------------------------------------------
    // state
    // ------------------------------------------------------------------------

    real    vtune;
    real    vc1;
    real    phase_error;  // feedback edge behind the reference edge, s
    real    amp_mv;
    real    last_update;
    real    en_since;
    integer lk_samples;
    integer lkfb_samples;
    real    phase_peak;   // largest phase error since the last clear, s

    // The carry is the model bench's read of codes 31 and 32 at the corner's
    // own temperature: commits b44f7ba (tt), c394dfa (ss) and 429f2f0 (ff).
    task automatic load(input string corner);
        if      (corner == "tt") begin load_tt(); carry_step = 32.058e6; end
        else if (corner == "ss") begin load_ss(); carry_step = 28.250e6; end
        else if (corner == "ff") begin load_ff(); carry_step = 27.915e6; end
        else $fatal(1, "plant: unknown corner %s", corner);
    endtask

    // Cold: vtune at 0 V, no knobs set.
    function automatic void restart();
        offset_hz        = 0.0;
        count_scale      = 1.0;
        stopped          = 0;
        flat_h2          = 0;
        cc_pair_override = -1.0;
        temperature      = temp_ref;
        monitor_off      = 0;
        vtune            = 0.0;
        vc1              = 0.0;
        phase_error      = 0.0;
        amp_mv           = 0.0;
        last_update      = $realtime;
        lk_samples       = 0;
        lkfb_samples     = 0;
        phase_peak       = 0.0;
    endfunction

    // ------------------------------------------------------------------------
    // oscillator
    // ------------------------------------------------------------------------

    // The stand-in curve is held flat beyond its ends, where the varactor's
    // slope collapses.
    function automatic real curve_at(input real v);
        if (v <= curve_v[0]) return curve_f[0];
        if (v >= curve_v[curve_points - 1]) return curve_f[curve_points - 1];
        for (int i = 1; i < curve_points; i++)
            if (v <= curve_v[i])
                return curve_f[i - 1] + (curve_f[i] - curve_f[i - 1]) * (v - curve_v[i - 1]) / (curve_v[i] - curve_v[i - 1]);
        return curve_f[curve_points - 1];
    endfunction

    // Band codes above band_code lower the carrier by band_step each, and the
    // step from 31 to 32 by carry_step.
    function automatic real band_position(input int band);
        return band > CARRY_LOW ? band + carry_step / band_step - 1.0 : band;
    endfunction

    function automatic real codes_off();
        real cc_codes;
        cc_codes = cc_pair_override >= 0.0 ? cc_pair_override : cc_pair_codes;
        return (band_position(bcd) - band_position(band_code)) + ct_step_codes * (int'(bct) - bct_ref)
             + cc_codes / 2.0 * (int'(bcc) - bcc_ref);
    endfunction

    function automatic real carrier_at(input real v);
        return curve_at(v) - band_step * codes_off() + offset_hz + temp_slope * (temperature - temp_ref);
    endfunction

    function automatic real carrier();
        return carrier_at(vtune);
    endfunction

    function automatic bit running();
        return en && !stopped && $realtime - en_since >= oscillator_start * 1e12;
    endfunction

    always @(posedge en) en_since = $realtime;

    initial count_clk = 1'b0;

    always begin
        if (!running()) begin
            count_clk = 1'b0;
            #1000;
        end else
            #(32.0 / (carrier() * count_scale) * 1e12) count_clk = ~count_clk;
    end

    // ------------------------------------------------------------------------
    // loop, one update at each reference edge
    // ------------------------------------------------------------------------

    // The logic clock is the reference halved, so both of its edges are
    // reference edges. The pump's mean current follows the phase error, and a
    // tri-state detector keeps its sign when the error passes a whole period.
    always @(clk) begin
        real dt, tref, current, f;
        dt          = ($realtime - last_update) * 1e-12;
        last_update = $realtime;
        tref        = 1.0 / fref;

        if (running()) begin
            f = carrier();
            phase_error = phase_error + dt * (fref * ratio / f - 1.0);
            if (phase_error >  tref) phase_error = phase_error - tref;
            if (phase_error < -tref) phase_error = phase_error + tref;
        end

        if (!en) begin
            phase_error = 0.0;
        end else if (hold) begin
            vtune = vtune + (vdd / 2.0 - vtune) * (1.0 - $exp(-dt / preset_tau));
            vc1   = vtune;
        end else begin
            current = int'(icp) * icp_per_code * phase_error / tref;
            vc1     = vc1 + current * dt / (c1 + c2);
            if (vc1 < 0.0) vc1 = 0.0;
            if (vc1 > vdd) vc1 = vdd;
            vtune   = vc1 + current * r1;
            if (vtune < 0.0) vtune = 0.0;
            if (vtune > vdd) vtune = vdd;
        end

        if (running() && $abs(phase_error) > phase_peak) phase_peak = $abs(phase_error);

        // late-pulse samplers, 1 ns after the reference edge
        lk   <= #1000 running() && phase_error >  SAMPLER_S;
        lkfb <= #1000 running() && phase_error < -SAMPLER_S;
        if (running() && phase_error >  SAMPLER_S) lk_samples   = lk_samples + 1;
        if (running() && phase_error < -SAMPLER_S) lkfb_samples = lkfb_samples + 1;
    end

    // ------------------------------------------------------------------------
    // calibration path
    // ------------------------------------------------------------------------

    function automatic real h2_mv(input real pair);
        if (flat_h2) return 0.0;
        return h2_peak_mv - h2_contrast_mv * (pair - h2_peak_pair) * (pair - h2_peak_pair);
    endfunction

    // The comparator decides on each logic-clock edge.
    always @(posedge clk) begin
        real target;
        target = cal_en && running() ? h2_mv(bcc / 2.0) : 0.0;
        amp_mv = target + (amp_mv - target) * $exp(-1.0 / (fref / 2.0) / amp_tau);
        cmp <= #500 cal_en && amp_mv > int'(code) * dac_step_mv + comparator_offset_mv;
    end

    // ------------------------------------------------------------------------
    // window monitor on vtune
    // ------------------------------------------------------------------------

    always @(posedge clk) begin
        tune_high <= #500 track_en && !monitor_off && vtune > MONITOR_HIGH * vdd;
        tune_low  <= #500 track_en && !monitor_off && vtune < MONITOR_LOW * vdd;
    end

    initial begin
        tune_high = 1'b0;
        tune_low  = 1'b0;
        lk  = 1'b0;
        lkfb = 1'b0;
        cmp = 1'b0;
        en_since = 0.0;
    end

endmodule
