// Duty sensor of the loop: the difference of the CK and CKB averages, Vdiff = gain * evenodd + zero,
// through two real poles (tau1, tau2), and a comparator with its offset and its input-referred noise,
// inputs swapped by CHOP and strobed by WCLK:
//   CMP = (chop_sign * (second + drift) + offset + noise * n > 0)
// n is a unit Gaussian drawn at every strobe. drift is the filter resistors' thermal noise, which
// the slow pole holds across strobes: drift[k] = a * drift[k-1] + sqrt(1 - a^2) * slow_noise * m,
// a = exp(-T / tau1), m another unit Gaussian. The filter takes the exact step over one WCLK period
// with Vdiff held across it. RESTART clears the filter and restarts the noise from SEED, so one
// simulation can hold many calibrations.
`timescale 1ps / 1ps

module dcc_sensor #(
    parameter real DECISION_PS = 200.0
) (
    input  logic WCLK,
    input  logic CHOP,
    input  logic RESTART,
    input  int   SEED,
    input  real  EVENODD_PS,
    output logic CMP
);

    real gain_mv_per_ps, zero_mv, tau1_ns, tau2_ns, offset_mv, noise_mv, slow_noise_mv;
    real first_mv, second_mv, input_mv, drawn_mv, drift_mv;
    real last_edge_ps;
    real chop_sign;
    int noise_seed;

    initial begin
        if (!($value$plusargs("gain=%f", gain_mv_per_ps) && $value$plusargs("zero=%f", zero_mv)
              && $value$plusargs("tau1=%f", tau1_ns) && $value$plusargs("tau2=%f", tau2_ns)
              && $value$plusargs("offset=%f", offset_mv)))
            $fatal(1, "dcc_sensor: +gain +zero +tau1 +tau2 +offset are all needed");
        if (tau1_ns <= 0.0 || tau2_ns <= 0.0)
            $fatal(1, "dcc_sensor: both time constants must be positive");
        // Noise in mV rms at the comparator input, none unless given
        if (!$value$plusargs("noise=%f", noise_mv))
            noise_mv = 0.0;
        if (!$value$plusargs("slow_noise=%f", slow_noise_mv))
            slow_noise_mv = 0.0;
        if (noise_mv < 0.0 || slow_noise_mv < 0.0)
            $fatal(1, "dcc_sensor: the noise must not be negative");
        start();
    end

    always @(posedge RESTART) start();

    // Filter at rest, drift drawn from its own spread
    task automatic start();
        first_mv = 0.0;
        second_mv = 0.0;
        last_edge_ps = -1.0;
        noise_seed = SEED;
        drift_mv = slow_noise_mv * unit_gaussian();
        CMP = 1'b0;
    endtask

    function automatic real unit_gaussian();
        return $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
    endfunction

    assign input_mv = gain_mv_per_ps * EVENODD_PS + zero_mv;

    // Filter from the last strobe to this one, then the decision
    always @(posedge WCLK) begin
        real step_ns, fade1, fade2, rest1, coupling;
        if (last_edge_ps >= 0.0) begin
            step_ns = ($realtime - last_edge_ps) / 1000.0;
            fade1 = $exp(-step_ns / tau1_ns);
            fade2 = $exp(-step_ns / tau2_ns);
            rest1 = first_mv - input_mv;
            if (tau1_ns - tau2_ns < 1e-9 * tau1_ns && tau2_ns - tau1_ns < 1e-9 * tau1_ns)
                coupling = step_ns / tau2_ns * fade2;
            else
                coupling = tau1_ns / (tau1_ns - tau2_ns) * (fade1 - fade2);
            second_mv = input_mv + (second_mv - input_mv) * fade2 + rest1 * coupling;
            first_mv = input_mv + rest1 * fade1;
            drift_mv = drift_mv * fade1 + $sqrt(1.0 - fade1 * fade1) * slow_noise_mv * unit_gaussian();
        end
        last_edge_ps = $realtime;
        chop_sign = CHOP ? -1.0 : 1.0;
        drawn_mv = noise_mv * unit_gaussian();
        CMP <= #(DECISION_PS) (chop_sign * (second_mv + drift_mv) + offset_mv + drawn_mv > 0.0);
    end

endmodule
