// ----------------------------------------------------------------------------
// model_codes_tb.sv  model and correction logic, one code per input
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_codes_tb;

    import clockpipe_model_pkg::*;

    localparam real PERIOD_NS = 100.0;
    localparam int  LATENCY   = 5;
    localparam int  LEAD_IN   = 3;

    logic       clkd = 1;
    logic       rst_n = 0;
    real        vin = 0.0;
    real        slope = 0.0;
    logic [5:0] h;
    logic [5:0] l;
    logic [2:0] f;
    logic [7:0] dout;

    real inputs [$];
    real slopes [$];
    int  codes  [$];
    int  cycle = 0;

    clockpipe_model model (
        .clkd  (clkd),
        .vin   (vin),
        .slope (slope),
        .h     (h),
        .l     (l),
        .f     (f)
    );

    clockpipe_correction correction (
        .clkd  (clkd),
        .rst_n (rst_n),
        .h     (h),
        .l     (l),
        .f     (f),
        .dout  (dout)
    );

    // inputs
    initial begin
        string path;
        string line;
        string first;
        string second;
        string extra;
        int    fd;
        int    number;
        int    fields;
        real   value;

        if (!$value$plusargs("inputs=%s", path)) $fatal(1, "model_codes_tb: no +inputs=PATH");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model_codes_tb: cannot open %s", path);
        number = 0;
        while ($fgets(line, fd)) begin
            number++;
            first  = "";
            second = "";
            extra  = "";
            fields = $sscanf(strip_comment(line), "%s %s %s", first, second, extra);
            if (fields <= 0) continue;
            if (fields != 2 || !is_number(first) || !is_number(second))
                $fatal(1, "model_codes_tb: %s line %0d not read: %s", path, number, line);
            void'($sscanf(first, "%f", value));
            inputs.push_back(value);
            void'($sscanf(second, "%f", value));
            slopes.push_back(value);
        end
        $fclose(fd);
        if (inputs.size() == 0) $fatal(1, "model_codes_tb: %s holds no input", path);
    end

    // clock and reset
    initial forever #(PERIOD_NS / 2.0) clkd = ~clkd;
    initial #(1.3 * PERIOD_NS) rst_n = 1;

    // Input i is applied at the rise of cycle LEAD_IN + i and taken at its
    // fall, and its word is on dout from the rise LATENCY cycles later.
    always @(posedge clkd) begin
        int index;
        cycle++;
        index = cycle - LEAD_IN;
        if (index < 0) index = 0;
        if (index >= inputs.size()) index = inputs.size() - 1;
        vin   = inputs[index];
        slope = slopes[index];
    end

    always @(negedge clkd) begin
        int index;
        index = cycle - LATENCY - LEAD_IN;
        if (index >= 0 && index < inputs.size()) codes.push_back($isunknown(dout) ? -1 : int'(dout));
        if (index == inputs.size() - 1) write_codes();
    end

    task automatic write_codes();
        string path;
        int    fd;
        if (!$value$plusargs("codes=%s", path)) $fatal(1, "model_codes_tb: no +codes=PATH");
        fd = $fopen(path, "w");
        if (fd == 0) $fatal(1, "model_codes_tb: cannot write %s", path);
        foreach (codes[i]) begin
            if (codes[i] < 0) $fatal(1, "model_codes_tb: unknown word for input %0d", i);
            $fdisplay(fd, "%.12e %0d", inputs[i], codes[i]);
        end
        $fclose(fd);
        $display("model_codes_tb: %0d codes written to %s", codes.size(), path);
        $finish;
    endtask

endmodule
