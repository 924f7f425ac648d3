// Clock buffer of the duty loop as a code-to-even/odd table, read from a code table file
// ("code evenodd_ps vdiff_mv" lines, codes ascending) and interpolated linearly between its codes.
// +table_cold gives the table at the cold end of the temperature range, WEIGHT blends the two, and
// SHIFT_PS moves every code alike (a step of the incoming duty):
//   evenodd = WEIGHT * table(code) + (1 - WEIGHT) * table_cold(code) + SHIFT_PS
// The code is rebuilt from the DAC lines, so code 0 reads the table at code 1, as the DAC does.
`timescale 1ps / 1ps

module dcc_clock (
    input  logic       SIGN,
    input  logic [6:0] DCCT,
    input  logic [3:0] DCCB,
    input  real        WEIGHT,
    input  real        SHIFT_PS,
    output real        EVENODD_PS
);

    localparam int CODES = 256;

    // Both tables at every code, filled once
    real own[CODES];
    real cold[CODES];
    int code;

    function automatic int decoded(input logic sign, input logic [6:0] thermometer, input logic [3:0] binary);
        int size;
        size = binary;
        for (int line = 0; line < 7; line++)
            size += thermometer[line] ? 16 : 0;
        return sign ? 128 + size : 128 - size;
    endfunction

    // Read a table and interpolate it linearly onto every code, held flat beyond its ends
    task automatic load(input string path, input bit into_cold);
        real codes[CODES];
        real evenodd[CODES];
        string line;
        int file, found, rows, row_code, row;
        real row_evenodd, row_vdiff, weight;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "dcc_clock: cannot open %s", path);
        rows = 0;
        while ($fgets(line, file) > 0) begin
            if (line.len() == 0 || line.substr(0, 0) == "#" || line == "\n")
                continue;
            found = $sscanf(line, "%d %f %f", row_code, row_evenodd, row_vdiff);
            if (found != 3)
                $fatal(1, "dcc_clock: %s: unreadable line '%s'", path, line);
            if (rows == CODES || row_code < 0 || row_code > 255 || (rows > 0 && row_code <= codes[rows - 1]))
                $fatal(1, "dcc_clock: %s: code %0d out of range or order", path, row_code);
            codes[rows] = row_code;
            evenodd[rows] = row_evenodd;
            rows++;
        end
        $fclose(file);
        if (rows < 2)
            $fatal(1, "dcc_clock: %s holds %0d codes, at least 2 are needed", path, rows);

        row = 1;
        for (int at = 0; at < CODES; at++) begin
            real value;
            while (row < rows - 1 && at > codes[row])
                row++;
            if (at <= codes[0])
                value = evenodd[0];
            else if (at >= codes[rows - 1])
                value = evenodd[rows - 1];
            else begin
                weight = (at - codes[row - 1]) / (codes[row] - codes[row - 1]);
                value = evenodd[row - 1] + weight * (evenodd[row] - evenodd[row - 1]);
            end
            if (into_cold)
                cold[at] = value;
            else
                own[at] = value;
        end
    endtask

    initial begin
        string path;
        if (!$value$plusargs("table=%s", path))
            $fatal(1, "dcc_clock: no +table=FILE given");
        load(path, 1'b0);
        if ($value$plusargs("table_cold=%s", path))
            load(path, 1'b1);
        else
            foreach (own[at])
                cold[at] = own[at];
    end

    // Even/odd at a code and weight, for the testbench's null as well
    function automatic real evenodd_at(input int at, input real weight);
        return weight * own[at] + (1.0 - weight) * cold[at];
    endfunction

    always @* begin
        code = decoded(SIGN, DCCT, DCCB);
        EVENODD_PS = evenodd_at(code, WEIGHT) + SHIFT_PS;
    end

endmodule
