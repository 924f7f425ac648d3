// Far-end differential voltage of the lane's PRBS7 stream, as the superposition of the driver's
// response to one bit through pads and channel. Bit n starts at t(n) = n UI, odd bits e/2 later
// (e is the even/odd error at the mux output), and adds
//     a(n) * ( main * (s(t - t(n)) - s(t - t(n+1))) - post * (s(t - t(n+1)) - s(t - t(n+2))) )
// where a(n) = +-1, main = (48 - k)/48, post = k/48 for post code k, and s is the step response
// that the measured one-bit response p sums to: s(t) = p(t) + p(t - UI) + p(t - 2 UI) + ...
`timescale 1ps / 1ps

module farend;

    localparam int UNITS = 48;
    localparam int MAX_POINTS = 100000;
    localparam int MAX_BITS = 4096;
    localparam real UNIT_INTERVAL_PS = 400.0;

    // One-bit response on a uniform grid from the bit's start, and its step response
    real pulse [0:MAX_POINTS-1];
    real step [0:MAX_POINTS-1];
    int points;
    real grid_ps, window_ps;

    // Settings from the command line
    string pulse_file, out_file;
    int post_code, bit_count;
    real evenodd_ps, final_level, from_ps, to_ps, sample_ps;

    real main_weight, post_weight;
    logic bits [0:MAX_BITS-1];

    // The simulated response ends before the channel's slow tail has settled. Past the window the
    // step goes on to its final value (the steady level of the run of zeros before the bit) as one
    // pole whose slope matches the response's last point, so its area is right. That part is summed
    // over every past bit by a one-pole filter of the driver level.
    real tail_step, tail_ps, tail_state;

    real even_response [0:MAX_POINTS-1];
    real odd_response [0:MAX_POINTS-1];
    real far [0:MAX_POINTS-1];

    function real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function real step_at(input real time_ps);
        real position;
        int index;
        if (time_ps <= 0.0)
            return 0.0;
        position = time_ps / grid_ps;
        index = $rtoi(position);
        if (index >= points - 1)
            return step[points - 1];
        return step[index] + (position - index) * (step[index + 1] - step[index]);
    endfunction

    function real start_ps(input int n);
        return n * UNIT_INTERVAL_PS + ((n % 2 != 0) ? evenodd_ps / 2.0 : 0.0);
    endfunction

    function real symbol(input int n);
        if (n < 0 || n >= bit_count)
            return 0.0;
        return bits[n] ? 1.0 : -1.0;
    endfunction

    // Driver level during bit n's slot: main tap on bit n, post tap on bit n-1
    function real level(input int n);
        return main_weight * symbol(n) - post_weight * symbol(n - 1);
    endfunction

    // Last bit started at or before time t
    function int bit_at(input real time_ps);
        int n;
        n = $rtoi($floor(time_ps / UNIT_INTERVAL_PS));
        if (n % 2 != 0 && time_ps < start_ps(n))
            n--;
        else if (n % 2 == 0 && n + 1 >= 0 && time_ps >= start_ps(n + 1))
            n++;
        return n;
    endfunction

    initial begin
        int file, stride, line_number, span, first, samples, per_unit, offset;
        real time_ps, value, previous_ps, sent, decay;
        string line;

        if (!$value$plusargs("pulse=%s", pulse_file) || !$value$plusargs("out=%s", out_file)
            || !$value$plusargs("post=%d", post_code) || !$value$plusargs("evenodd_ps=%f", evenodd_ps)
            || !$value$plusargs("final=%f", final_level) || !$value$plusargs("bits=%d", bit_count)
            || !$value$plusargs("from_ps=%f", from_ps) || !$value$plusargs("to_ps=%f", to_ps)
            || !$value$plusargs("sample_ps=%f", sample_ps))
            $fatal(1, "farend: needs +pulse +out +post +evenodd_ps +final +bits +from_ps +to_ps +sample_ps");
        if (post_code < 0 || post_code > 13)
            $fatal(1, "farend: post code %0d outside 0..13", post_code);
        if (bit_count < 8 || bit_count > MAX_BITS || sample_ps <= 0.0 || from_ps < 0.0 || to_ps <= from_ps)
            $fatal(1, "farend: bits, window or sample step out of range");
        main_weight = real'(UNITS - post_code) / UNITS;
        post_weight = real'(post_code) / UNITS;

        // one-bit response: "time_s volts" lines on a uniform grid from 0, comment lines first
        file = $fopen(pulse_file, "r");
        if (file == 0)
            $fatal(1, "farend: cannot open %s", pulse_file);
        points = 0;
        previous_ps = 0.0;
        line_number = 0;
        while ($fgets(line, file) != 0) begin
            line_number++;
            if (line.len() == 0 || line[0] == "#")
                continue;
            if ($sscanf(line, "%f %f", time_ps, value) != 2)
                $fatal(1, "farend: %s line %0d is not 'time volts'", pulse_file, line_number);
            if (points >= MAX_POINTS)
                $fatal(1, "farend: %s holds more than %0d points", pulse_file, MAX_POINTS);
            time_ps = time_ps * 1e12;
            if (points == 0 && magnitude(time_ps) > 1e-6)
                $fatal(1, "farend: %s must start at time 0", pulse_file);
            if (points == 1)
                grid_ps = time_ps;
            if (points > 1 && magnitude(time_ps - previous_ps - grid_ps) > 1e-3)
                $fatal(1, "farend: %s leaves its uniform grid at line %0d", pulse_file, line_number);
            pulse[points] = value;
            previous_ps = time_ps;
            points++;
        end
        $fclose(file);
        if (points < 3 || grid_ps <= 0.0)
            $fatal(1, "farend: %s holds %0d points", pulse_file, points);
        stride = $rtoi(UNIT_INTERVAL_PS / grid_ps + 0.5);
        if (magnitude(stride * grid_ps - UNIT_INTERVAL_PS) > 1e-3)
            $fatal(1, "farend: the UI is not a whole number of %f ps grid steps", grid_ps);
        window_ps = (points - 1) * grid_ps;

        // step response within the window, and its tail
        for (int index = 0; index < points; index++)
            step[index] = pulse[index] + (index >= stride ? step[index - stride] : 0.0);
        tail_step = final_level - step[points - 1];
        if (magnitude(tail_step) <= 1e-6 * final_level) begin
            tail_step = 0.0;
            tail_ps = UNIT_INTERVAL_PS;
        end else if (tail_step > 0.0 && pulse[points - 1] > 0.0)
            tail_ps = UNIT_INTERVAL_PS * tail_step / pulse[points - 1];
        else
            $fatal(1, "farend: the response must have settled, or still rise towards its final level, at the window's end");

        // bits sent: PRBS7 b(n) = b(n-6) xor b(n-7) from seven ones, as rtl/prbs7.sv
        for (int n = 0; n < bit_count; n++)
            bits[n] = (n < 7) ? 1'b1 : bits[n - 6] ^ bits[n - 7];

        // Response of one even and one odd bit, from the start of its UI, on the sample grid
        span = $rtoi((window_ps + 3 * UNIT_INTERVAL_PS) / sample_ps) + 1;
        if (span > MAX_POINTS)
            $fatal(1, "farend: the response spans more than %0d samples", MAX_POINTS);
        for (int index = 0; index < span; index++) begin
            time_ps = index * sample_ps;
            even_response[index] = main_weight * (step_at(time_ps) - step_at(time_ps - start_ps(1)))
                                 - post_weight * (step_at(time_ps - start_ps(1)) - step_at(time_ps - start_ps(2)));
            odd_response[index] = main_weight * (step_at(time_ps - start_ps(1) + UNIT_INTERVAL_PS)
                                                 - step_at(time_ps - UNIT_INTERVAL_PS))
                                - post_weight * (step_at(time_ps - UNIT_INTERVAL_PS)
                                                 - step_at(time_ps - start_ps(3) + UNIT_INTERVAL_PS));
        end

        // Superposition over the window, every bit placed at its own UI
        first = $rtoi(from_ps / sample_ps);
        samples = $rtoi(to_ps / sample_ps) - first;
        per_unit = $rtoi(UNIT_INTERVAL_PS / sample_ps + 0.5);
        if (magnitude(per_unit * sample_ps - UNIT_INTERVAL_PS) > 1e-3 || samples > MAX_POINTS)
            $fatal(1, "farend: the sample step must divide the UI and the window hold at most %0d samples",
                   MAX_POINTS);
        if ((first + samples) / per_unit + 1 > bit_count)
            $fatal(1, "farend: the window runs past the %0d bits sent", bit_count);
        for (int index = 0; index < samples; index++)
            far[index] = 0.0;
        for (int n = 0; n < bit_count; n++) begin
            offset = n * per_unit - first;
            sent = symbol(n);
            for (int index = (offset > 0 ? offset : 0); index < samples && index - offset < span; index++)
                if (n % 2 == 0)
                    far[index] += sent * even_response[index - offset];
                else
                    far[index] += sent * odd_response[index - offset];
        end

        // Tail past the response window, from the first bit on
        decay = $exp(-sample_ps / tail_ps);
        tail_state = 0.0;
        for (int index = 0; index < first + samples; index++) begin
            time_ps = index * sample_ps;
            if (time_ps >= window_ps)
                tail_state = level(bit_at(time_ps - window_ps))
                           + (tail_state - level(bit_at(time_ps - window_ps))) * decay;
            if (index >= first)
                far[index - first] += tail_step * tail_state;
        end

        file = $fopen(out_file, "w");
        if (file == 0)
            $fatal(1, "farend: cannot write %s", out_file);
        $fdisplay(file, "# far-end differential voltage of model/farend.sv, post code %0d, even/odd %f ps",
                  post_code, evenodd_ps);
        for (int index = 0; index < samples; index++)
            $fdisplay(file, "%.6e %.9e", (first + index) * sample_ps * 1e-12, far[index]);
        $fclose(file);
        $display("farend: wrote %s", out_file);
        $finish;
    end

endmodule
