// ----------------------------------------------------------------------------
// clockpipe_model.sv  real-number pipeline of six stages and the flash
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module clockpipe_model #(
    parameter bit  READ_FILE      = 1,      // 0: ideal, set by the testbench
    parameter real HALF_PERIOD_NS = 50.0,
    parameter real ODD_DELAY_NS   = 0.5,
    parameter real EVEN_LEAD_NS   = 1.0
) (
    input  logic       clkd,
    input  real        vin,
    input  real        slope,
    output logic [5:0] h,
    output logic [5:0] l,
    output logic [2:0] f
);

    import clockpipe_model_pkg::*;

    normal_source noise;
    bit           ready = 0;

    // residue each stage holds for the next one
    real held [STAGES];

    int falls        = 0;
    int even_updates = 0;

    initial begin
        int seed;
        set_ideal_params();
        if (READ_FILE) read_params_plusarg();
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        noise = new(seed);
        foreach (held[k]) held[k] = 0.0;
        h = 'x;
        l = 'x;
        f = 'x;
        ready = 1;
    end

    // Fall of CLKD: stage 1 takes the input, stages 3 and 5 the residues of
    // stages 2 and 4, and the flash that of stage 6. Their comparators switch
    // just after the edge.
    always @(negedge clkd) begin
        logic [1:0] decision [3];
        logic [2:0] thermometer;
        real        sample;
        int         d;

        falls++;
        sample      = vin + noise_rms * noise.normal();
        decision[0] = model_decision(0, sample + aperture_skew * slope);
        decision[1] = model_decision(2, held[1]);
        decision[2] = model_decision(4, held[3]);
        thermometer = model_flash(held[5]);

        d = stage_d(decision[0]);
        held[0] = model_residue(0, sample, d);
        d = stage_d(decision[1]);
        held[2] = model_residue(2, held[1], d);
        d = stage_d(decision[2]);
        held[4] = model_residue(4, held[3], d);

        #(ODD_DELAY_NS);
        {h[0], l[0]} = decision[0];
        {h[2], l[2]} = decision[1];
        {h[4], l[4]} = decision[2];
        f            = thermometer;
    end

    // Even stages take the odd residues at the end of the amplifying phase,
    // so their comparators switch just before the next rise of CLKD.
    always @(negedge clkd) begin
        logic [1:0] decision;

        #(HALF_PERIOD_NS - EVEN_LEAD_NS);
        for (int k = 1; k < STAGES; k += 2) begin
            decision = model_decision(k, held[k - 1]);
            held[k]  = model_residue(k, held[k - 1], stage_d(decision));
            {h[k], l[k]} = decision;
        end
        even_updates++;
    end

    // A low phase shorter than HALF_PERIOD_NS would move the even decisions
    // past the rise, which the transistor pipeline never does.
    always @(posedge clkd) begin
        if (even_updates != falls)
            $fatal(1, "clockpipe_model: CLKD low phase shorter than %g ns", HALF_PERIOD_NS);
    end

endmodule
