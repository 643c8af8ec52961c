tracking: stage-1 residue of a full-scale sine near Nyquist
* ----------------------------------------------------------------------------
* tracking.sp  stage-1 residue of a sampled sine against the ideal one
* ----------------------------------------------------------------------------
.param vdd  = 1.8
.param fs   = 10e6
.param per  = {1/fs}
.param t0   = {per/4}
.param ibias = {10u*fs/10e6}
.param ramp = 100n
.param powerup = 0
* 7 cycles in 16 samples, 4.375 MHz at 10 MS/s, 0.99 of full scale
.param fin  = {7*fs/16}
.param amp  = 0.396

.include $ROOT/cells/stage_full.spice
.include $ROOT/cells/stage_half.spice

.include $ROOT/benches/sources.inc

* input: a sine through the bench's source impedance, in phase from the
* start, so the lead-in cycles charge the sampling network as the judged
* ones do
VINP inp_s 0 sin(0.85 {amp} {fin} 0 0 0)
VINN inn_s 0 sin(0.85 {-amp} {fin} 0 0 0)
RINP  inp_s  inp    50
RINN  inn_s  inn    50

* clock, references and bias
XCLK  vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb clkd clock_generator
XREF  0 vrefp vrefn vcm v105 v095 v085 v075 v065 reference_ladder
XBIAS vdd 0 ibias vbn vbnc vbp vbpc vcmb vcmx bias

* stage 1, stage 2, and stage 3 as the load of stage 2
XS1 vdd 0 inp inn o1p o1n vrefp vrefn vcm vcmx v095 v075 h1 l1
+ p1 p1b p1e p1eb p2 p2b vbn vbnc vbp vbpc vcmb stage_full
XS2 vdd 0 o1p o1n o2p o2n vrefp vrefn vcm vcmx v095 v075 h2 l2
+ p2 p2b p2e p2eb p1 p1b vbn vbnc vbp vbpc vcmb stage_half
XS3 vdd 0 o2p o2n o3p o3n vrefp vrefn vcm vcmx v095 v075 h3 l3
+ p1 p1b p1e p1eb p2 p2b vbn vbnc vbp vbpc vcmb stage_half

* clock lines across three stages, estimate
CWP1  p1  0 30f
CWP1B p1b 0 30f
CWP2  p2  0 30f
CWP2B p2b 0 30f

.tran 0.5n {19.3*per}

.control
set noaskquit
set wr_singlescale
set wr_vecnames
* twelve digits, so that steps of less than 10 fs near a clock edge keep
* distinct times in the table
set numdgt=12
save v(vdd) v(inp_s) v(inn_s) v(o1p) v(o1n) v(h1) v(l1) v(p1e) v(p2e)
run
wrdata tracking.txt v(vdd) v(inp_s) v(inn_s) v(o1p) v(o1n) v(h1) v(l1) v(p1e) v(p2e)
.endc
.end
