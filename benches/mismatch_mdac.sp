mismatch_mdac: stage-1 and half-stage MDAC gain and offset with the decision held at D = 0
* ----------------------------------------------------------------------------
* mismatch_mdac.sp  MDAC capacitor ratio and offset under mismatch
* ----------------------------------------------------------------------------
.param vdd  = 1.8
.param fs   = 10e6
.param per  = {1/fs}
.param t0   = {per/4}
.param ibias = {10u*fs/10e6}
.param ramp = 100n
.param powerup = 0

.include $ROOT/cells/stage_half.spice

* ------------------------------------------------------------------ sources
.include $ROOT/benches/sources.inc

* ------------------------------------------------------------------ input
* Two lead-in cycles at zero, then -0.18, +0.09 and -0.09 V differential,
* one a cycle from a rise of the bench clock. Every stage-1 input, and the
* half-stage inputs that follow +-0.09 V, lie inside the D = 0 region
* (+-0.2 V).
VINP inp_s 0 pwl(
+ 0 0.85
+ {t0+2*per} 0.850 {t0+2*per+1n} 0.760
+ {t0+3*per} 0.760 {t0+3*per+1n} 0.895
+ {t0+4*per} 0.895 {t0+4*per+1n} 0.805)
VINN inn_s 0 pwl(
+ 0 0.85
+ {t0+2*per} 0.850 {t0+2*per+1n} 0.940
+ {t0+3*per} 0.940 {t0+3*per+1n} 0.805
+ {t0+4*per} 0.805 {t0+4*per+1n} 0.895)
RINP  inp_s  inp    50
RINN  inn_s  inn    50

* ------------------------------------------------------------------ decision held at D = 0
* L high and H low close the VCM branch of the DAC in every amplify phase,
* so no comparator offset enters the figures.
VH    hold_h  0  0
VHB   hold_hb 0  {vdd}
VL    hold_l  0  {vdd}
VLB   hold_lb 0  0

* ------------------------------------------------------------------ clock, ladder and bias
XCLK  vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb clkd clock_generator
XREF  0 vrefp vrefn vcm v105 v095 v085 v075 v065 reference_ladder
XBIAS vdd 0 ibias vbn vbnc vbp vbpc vcmb vcmx bias

* ------------------------------------------------------------------ MDACs under test
* stage-1 MDAC, half-stage MDAC on the even phases, and a whole half stage
* as the load of the second
XM1 vdd 0 inp inn o1p o1n vrefp vrefn vcm vcmx hold_h hold_hb hold_l hold_lb
+ p1 p1b p1e p1eb p2 p2b vbn vbnc vbp vbpc vcmb mdac_full
XM2 vdd 0 o1p o1n o2p o2n vrefp vrefn vcm vcmx hold_h hold_hb hold_l hold_lb
+ p2 p2b p2e p2eb p1 p1b vbn vbnc vbp vbpc vcmb mdac_half
XS3 vdd 0 o2p o2n o3p o3n vrefp vrefn vcm vcmx v095 v075 h3 l3
+ p1 p1b p1e p1eb p2 p2b vbn vbnc vbp vbpc vcmb stage_half

* ------------------------------------------------------------------ wire loads
* The stage-1 and half-stage comparators are left out, so their input
* and strobe loads stand here as estimates.
CWI1P  inp   0 30f
CWI1N  inn   0 30f
CWI2P  o1p   0 30f
CWI2N  o1n   0 30f
CWP1   p1    0 30f
CWP1B  p1b   0 30f
CWP2   p2    0 30f
CWP2B  p2b   0 30f
CWP1EB p1eb  0 30f
CWP2EB p2eb  0 30f

.tran 0.5n {t0+5.8*per}

.control
set noaskquit
set wr_singlescale
set wr_vecnames
* twelve digits, so that steps of less than 10 fs near a clock edge keep
* distinct times in the table
set numdgt=12
save v(vdd) v(inp) v(inn) v(o1p) v(o1n) v(o2p) v(o2n) v(p1e) v(p2e)
run
wrdata mismatch_mdac.txt v(vdd) v(inp) v(inn) v(o1p) v(o1n) v(o2p) v(o2n) v(p1e) v(p2e)
.endc
.end
