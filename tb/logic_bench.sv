// ----------------------------------------------------------------------------
// logic_bench.sv  self-checking bench of the correction logic
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_bench;

    import clockpipe_model_pkg::*;

    localparam real PERIOD_NS       = 100.0;
    localparam int  LATENCY         = 5;
    localparam int  LEAD_IN         = 3;
    localparam int  RANDOM_INPUTS   = 4096;
    localparam real THRESHOLD_ERROR = 0.150;
    localparam real EDGE_GUARD      = 1e-9;

    logic       clkd  = 1;
    logic       rst_n = 0;
    real        vin   = 0.0;
    real        slope = 0.0;
    logic [5:0] h;
    logic [5:0] l;
    logic [2:0] f;
    logic [7:0] dout;

    real inputs [$];
    int  cycle         = 0;
    int  failures      = 0;
    int  words_checked = 0;

    normal_source draw;

    clockpipe_model #(.READ_FILE(0)) model (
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

    // thresholds and inputs
    initial begin
        int  seed;
        real value;

        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        draw = new(seed + 1000);
        wait (model.ready);
        for (int k = 0; k < STAGES; k++) begin
            stage_threshold_high[k] = THRESHOLD_ERROR * (2.0 * draw.uniform() - 1.0);
            stage_threshold_low[k]  = THRESHOLD_ERROR * (2.0 * draw.uniform() - 1.0);
            $display("stage %0d threshold errors  high %+8.2f mV  low %+8.2f mV",
                     k + 1, 1e3 * stage_threshold_high[k], 1e3 * stage_threshold_low[k]);
        end

        inputs.push_back(-vref);
        inputs.push_back(vref);
        for (int i = 0; i < RANDOM_INPUTS; i++) begin
            do value = vref * (2.0 * draw.uniform() - 1.0);
            while (edge_distance(value, vref) < EDGE_GUARD && edge_distance(value, vref) > -EDGE_GUARD);
            inputs.push_back(value);
        end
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
        vin = inputs[index];
    end

    always @(negedge clkd) begin
        int index;
        int expected;
        index = cycle - LATENCY - LEAD_IN;
        if (index >= 0 && index < inputs.size()) begin
            expected = ideal_code(inputs[index], vref);
            words_checked++;
            if ($isunknown(dout) || dout != expected) begin
                failures++;
                if (failures <= 10)
                    $display("word %0d  vin %+.9f V  dout %b  expected %0d", index, inputs[index], dout, expected);
            end
        end
        if (inputs.size() > 0 && index == inputs.size() - 1) begin
            $display("failures = %0d", failures);
            $display("words_checked = %0d", words_checked);
            $finish;
        end
    end

endmodule
