// ----------------------------------------------------------------------------
// model_threshold_tb.sv  threshold-error sweep of stages 1 and 2
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_threshold_tb;

    import clockpipe_model_pkg::*;

    localparam int POINTS_PER_LSB = 16;
    localparam int SWEPT_STAGES   = 2;

    real base_high [SWEPT_STAGES];
    real base_low  [SWEPT_STAGES];

    // Ramp points sit at odd multiples of 1/32 LSB, so none falls on a code
    // edge or on a threshold moved by a whole number of millivolts.
    task automatic run_step(input real error, output int missing, output real peak);
        bit  hit [CODES];
        real lsb;
        real vin;
        int  code;

        for (int k = 0; k < SWEPT_STAGES; k++) begin
            stage_threshold_high[k] = base_high[k] + error;
            stage_threshold_low[k]  = base_low[k] + error;
        end
        for (int c = 0; c < CODES; c++) hit[c] = 0;
        lsb  = 2.0 * vref / CODES;
        peak = 0.0;
        for (int j = 0; j < CODES * POINTS_PER_LSB; j++) begin
            vin  = -vref + (j + 0.5) * lsb / POINTS_PER_LSB;
            code = model_convert(vin, 0.0);
            if (code >= 0 && code < CODES) hit[code] = 1;
            if (peak_residue > peak) peak = peak_residue;
        end
        missing = 0;
        for (int c = 0; c < CODES; c++) if (!hit[c]) missing++;
    endtask

    initial begin
        string path;
        int    step_mv;
        int    last_mv;
        int    missing;
        int    limit [2];
        bit    holding [2];
        real   peak;
        real   allowed;
        real   error;
        int    sign;
        bit    pass;

        // sweep range, 0 to 300 mV in 5 mV steps unless given
        if (!$value$plusargs("step_mv=%d", step_mv)) step_mv = 5;
        if (!$value$plusargs("last_mv=%d", last_mv)) last_mv = 300;
        if (step_mv <= 0 || last_mv < 0)
            $fatal(1, "model_threshold_tb: step %0d mV and last step %0d mV", step_mv, last_mv);

        // parameters, ideal unless a file is given
        set_ideal_params();
        if ($value$plusargs("model_params=%s", path)) read_params(path);
        for (int k = 0; k < SWEPT_STAGES; k++) begin
            base_high[k] = stage_threshold_high[k];
            base_low[k]  = stage_threshold_low[k];
        end

        // A closed-loop gain just above 2 carries the residue of a full-scale
        // input past Vref by the same amount at every threshold error, so the
        // range is judged against the larger of Vref and the peak at zero error.
        run_step(0.0, missing, peak);
        allowed = peak > vref ? peak * (1 + 1e-9) : vref;

        // sweep, noise left out
        $display("%10s  %13s  %14s  %s", "error_mv", "missing_codes", "peak_over_vref", "holds");
        for (int s = 0; s < 2; s++) begin
            sign       = s == 0 ? 1 : -1;
            limit[s]   = -step_mv;
            holding[s] = 1;
            for (int e = 0; e <= last_mv; e += step_mv) begin
                error = sign * e / 1000.0;
                run_step(error, missing, peak);
                pass = missing == 0 && peak <= allowed;
                if (pass && holding[s]) limit[s] = e;
                else                    holding[s] = 0;
                $display("%10d  %13d  %14.6f  %s", sign * e, missing, peak / vref, pass ? "yes" : "no");
            end
        end

        // The limit is the last step of the run of holding steps from 0, the
        // smaller of the two signs, and one step below 0 when 0 itself fails.
        $display("threshold_limit_mv = %0d", limit[0] < limit[1] ? limit[0] : limit[1]);
        $finish;
    end

endmodule
