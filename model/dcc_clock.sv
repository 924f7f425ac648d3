// Clock buffer of the duty loop as a code-to-even/odd table, read from a code table file
// ("code evenodd_ps vdiff_mv" lines, codes ascending) and interpolated linearly between its codes.
// The code is rebuilt from the DAC lines, so code 0 reads the table at code 1, as the DAC does.
`timescale 1ps / 1ps

module dcc_clock (
    input  logic       SIGN,
    input  logic [6:0] DCCT,
    input  logic [3:0] DCCB,
    output real        EVENODD_PS
);

    localparam int CODES = 256;

    real table_codes[CODES];
    real table_evenodd[CODES];
    int rows;
    int code;

    function automatic int decoded(input logic sign, input logic [6:0] thermometer, input logic [3:0] binary);
        int size;
        size = binary;
        for (int line = 0; line < 7; line++)
            size += thermometer[line] ? 16 : 0;
        return sign ? 128 + size : 128 - size;
    endfunction

    // Linear interpolation, held flat beyond the table's ends
    function automatic real evenodd(input int at);
        real weight;
        if (at <= table_codes[0])
            return table_evenodd[0];
        for (int row = 1; row < rows; row++)
            if (at <= table_codes[row]) begin
                weight = (at - table_codes[row - 1]) / (table_codes[row] - table_codes[row - 1]);
                return table_evenodd[row - 1] + weight * (table_evenodd[row] - table_evenodd[row - 1]);
            end
        return table_evenodd[rows - 1];
    endfunction

    initial begin
        string path, line;
        int file, found, row_code;
        real row_evenodd, row_vdiff;

        if (!$value$plusargs("table=%s", path))
            $fatal(1, "dcc_clock: no +table=FILE given");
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
            if (rows == CODES || row_code < 0 || row_code > 255 || (rows > 0 && row_code <= table_codes[rows - 1]))
                $fatal(1, "dcc_clock: %s: code %0d out of range or order", path, row_code);
            table_codes[rows] = row_code;
            table_evenodd[rows] = row_evenodd;
            rows++;
        end
        $fclose(file);
        if (rows < 2)
            $fatal(1, "dcc_clock: %s holds %0d codes, at least 2 are needed", path, rows);
    end

    always @* begin
        code = decoded(SIGN, DCCT, DCCB);
        EVENODD_PS = (rows >= 2) ? evenodd(code) : 0.0;
    end

endmodule
