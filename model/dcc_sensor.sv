// Duty sensor of the loop: the difference of the CK and CKB averages, Vdiff = gain * evenodd + zero,
// through two real poles (tau1, tau2), and a comparator with its offset, its threshold trim and its
// input-referred noise, inputs swapped by CHOP and strobed by WCLK:
//   CMP = (chop_sign * (second + drift) + offset + threshold_mv(code) + noise * n > 0)
// threshold_mv comes from +threshold=FILE ("code mv" lines for codes 0 to 31), and adds nothing
// without it. The code is rebuilt from TSIGN and TMAG, so code 0 reads as code 1. +gain_cold and
// +zero_cold are the sensor at the cold end of the temperature range, blended by WEIGHT as the clock
// buffer's tables are: gain = WEIGHT * gain + (1 - WEIGHT) * gain_cold, and the zero alike.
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
    input  real  WEIGHT,
    input  logic       TSIGN,
    input  logic [3:0] TMAG,
    output logic CMP
);

    localparam int THRESHOLD_CODES = 32;

    real gain_mv_per_ps, zero_mv, tau1_ns, tau2_ns, offset_mv, noise_mv, slow_noise_mv;
    real gain_cold_mv_per_ps, zero_cold_mv, gain_now, zero_now;
    real threshold_mv[THRESHOLD_CODES];
    int threshold_code;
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
        if ($test$plusargs("gain_cold=") || $test$plusargs("zero_cold=")) begin
            if (!($value$plusargs("gain_cold=%f", gain_cold_mv_per_ps) && $value$plusargs("zero_cold=%f", zero_cold_mv)))
                $fatal(1, "dcc_sensor: +gain_cold and +zero_cold go together");
        end else begin
            gain_cold_mv_per_ps = gain_mv_per_ps;
            zero_cold_mv = zero_mv;
        end
        read_threshold();
        start();
    end

    // Threshold trim table, every code 0 to 31 once and in order
    task automatic read_threshold();
        string path, line;
        int file, found, code, rows;
        real value;
        foreach (threshold_mv[index])
            threshold_mv[index] = 0.0;
        if (!$value$plusargs("threshold=%s", path))
            return;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "dcc_sensor: cannot open threshold table %s", path);
        rows = 0;
        while ($fgets(line, file) > 0) begin
            if (line.len() == 0 || line.substr(0, 0) == "#" || line == "\n")
                continue;
            found = $sscanf(line, "%d %f", code, value);
            if (found != 2 || code != rows || rows == THRESHOLD_CODES)
                $fatal(1, "dcc_sensor: %s: line '%s' is not code %0d and its mV", path, line, rows);
            threshold_mv[code] = value;
            rows++;
        end
        $fclose(file);
        if (rows != THRESHOLD_CODES)
            $fatal(1, "dcc_sensor: %s holds %0d codes, 0 to %0d are needed", path, rows, THRESHOLD_CODES - 1);
    endtask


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

    assign gain_now = WEIGHT * gain_mv_per_ps + (1.0 - WEIGHT) * gain_cold_mv_per_ps;
    assign zero_now = WEIGHT * zero_mv + (1.0 - WEIGHT) * zero_cold_mv;
    assign input_mv = gain_now * EVENODD_PS + zero_now;
    assign threshold_code = TSIGN ? 16 + int'(TMAG) : 16 - int'(TMAG);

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
        CMP <= #(DECISION_PS) (chop_sign * (second_mv + drift_mv) + offset_mv + threshold_mv[threshold_code]
                               + drawn_mv > 0.0);
    end

endmodule
