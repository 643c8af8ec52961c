// ----------------------------------------------------------------------------
// logic_reset.sv  reset test of the correction logic
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_reset;

    localparam real PERIOD_NS = 100.0;
    localparam int  RESETS    = 8;

    // After a release every register holds bits taken after it from the
    // fifth rise of CLKD on, the latency of the sample path.
    localparam int  FLUSH     = 5;

    logic       clkd  = 1;
    logic       rst_n = 1'bx;
    logic [5:0] h     = 'x;
    logic [5:0] l     = 'x;
    logic [2:0] f     = 'x;
    logic [7:0] dout;

    bit     known    = 0;
    bit     checking = 0;
    int     unknown_outputs = 0;
    int     edges_checked   = 0;
    integer seed;

    clockpipe_correction correction (
        .clkd  (clkd),
        .rst_n (rst_n),
        .h     (h),
        .l     (l),
        .f     (f),
        .dout  (dout)
    );

    function automatic int unknown_bits(logic [7:0] word);
        int count;
        count = 0;
        for (int i = 0; i < 8; i++)
            if (word[i] !== 1'b0 && word[i] !== 1'b1) count++;
        return count;
    endfunction

    // uniform in [low, high) ns with a 1 ps step
    function automatic real random_ns(real low, real high);
        int unsigned draw;
        draw = $random(seed);
        return low + (draw % $rtoi((high - low) * 1000.0)) / 1000.0;
    endfunction

    task automatic wait_until(real time_ns);
        if (time_ns > $realtime) #(time_ns - $realtime);
    endtask

    task automatic check_now();
        #0.01;
        unknown_outputs += unknown_bits(dout);
        edges_checked++;
    endtask

    // clock
    initial forever #(PERIOD_NS / 2.0) clkd = ~clkd;

    // Stage bits keep the pipeline's timing: odd stages and the flash change
    // just after the fall of CLKD, even stages just before its rise.
    always @(negedge clkd) begin
        #0.5;
        if (known) begin
            for (int k = 0; k < 6; k += 2) begin
                h[k] = $random(seed);
                l[k] = $random(seed);
            end
            f = $random(seed);
        end
        #(PERIOD_NS / 2.0 - 1.5);
        if (known) begin
            for (int k = 1; k < 6; k += 2) begin
                h[k] = $random(seed);
                l[k] = $random(seed);
            end
        end
    end

    always @(clkd) if (checking) check_now();

    // Every reset starts from unknown inputs held long enough to fill every
    // register with X, as at power-up, so that each release phase is tried
    // on a register left out of the reset. Releases alternate between the
    // high and the low phase of CLKD, at random times within them.
    initial begin
        real start;
        real asserted;
        real released;

        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        for (int r = 0; r < RESETS; r++) begin
            checking = 0;
            known    = 0;
            rst_n    = r == 0 ? 1'bx : 1'b1;
            h        = 'x;
            l        = 'x;
            f        = 'x;
            start    = ($floor($realtime / PERIOD_NS) + FLUSH + 3) * PERIOD_NS;

            asserted = start + random_ns(0.1, PERIOD_NS);
            released = start + (r % 4) * PERIOD_NS + (r % 2 ? PERIOD_NS / 2.0 : 0.0)
                     + random_ns(0.1, PERIOD_NS / 2.0);
            if (released < asserted + 5.0) released += PERIOD_NS;

            wait_until(asserted);
            rst_n    = 0;
            checking = 1;
            check_now();

            wait_until(released);
            rst_n = 1;
            h     = $random(seed);
            l     = $random(seed);
            f     = $random(seed);
            known = 1;
            check_now();
            $display("reset %0d  asserted %10.3f ns  released %10.3f ns", r + 1, asserted, released);

            #((FLUSH + 2) * PERIOD_NS + random_ns(0.0, 4.0 * PERIOD_NS));
        end
        if (edges_checked == 0) $fatal(1, "logic_reset: no CLKD edge checked");
        $display("%0d checks at CLKD edges, resets and releases", edges_checked);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
