startup: stage_full and stage_half from a supply ramp, fixed input
* ----------------------------------------------------------------------------
* startup.sp  stage start-up and common-mode settling
* ----------------------------------------------------------------------------
.param vdd   = 1.8
.param fs    = 10e6
.param per   = {1/fs}
.param ramp  = 100n
.param t0    = {ramp+per/4}
.param ibias = {10u*fs/10e6}
.param vin   = 0.275
.param powerup = 1

.include $ROOT/cells/stage_full.spice
.include $ROOT/cells/stage_half.spice

* ------------------------------------------------------------------ sources
* Every source starts at zero and ramps with the supply, so the operating
* point is all nodes at 0 V and every capacitor starts uncharged.

.include $ROOT/benches/sources.inc

* input held at +275 mV, clear of every threshold of stages 1 to 3
* (stage 1 D = +1, stage 2 D = -1, stage 3 D = +1)
VINP  inp_s   0     pwl(0 0 {ramp} {0.85+vin/2})
VINN  inn_s   0     pwl(0 0 {ramp} {0.85-vin/2})
RINP  inp_s   inp   50
RINN  inn_s   inn   50

* ------------------------------------------------------------------ circuit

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

* ------------------------------------------------------------------ run

* 0.5 ns, as the residue deck: at tt a 0.1 ns step gave the same settle
* cycles, with common modes within 0.1 mV and residue errors within 0.06 mV
* (clockpipe design notes, section 9.1), in four times the run time.
.tran 0.5n {t0+25.3*per}

.control
set noaskquit
set wr_singlescale
set wr_vecnames
* twelve digits, so that steps of less than 10 fs near a clock edge keep
* distinct times in the table
set numdgt=12
save v(vdd) v(inp) v(inn) v(o1p) v(o1n) v(o2p) v(o2n) v(h1) v(l1) v(p1e) v(p2e)
run
wrdata startup.txt v(vdd) v(inp) v(inn) v(o1p) v(o1n) v(o2p) v(o2n) v(h1) v(l1) v(p1e) v(p2e)
.endc
.end
