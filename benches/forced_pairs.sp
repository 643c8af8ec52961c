forced_pairs: stage-1 and half-stage residues at forced decisions, real neighbours
* ----------------------------------------------------------------------------
* forced_pairs.sp  MDAC residues at forced decisions in place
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
* Two lead-in cycles at zero, then six conversions. Stage 1 converts +-0.1 V
* at D = 0 twice and at D = sign(Vin) once, and the half stage converts the
* stage-1 residues of +-0.2 V once at D = 0 and once at D = sign(Vin), and
* +-0.6 V at D = sign(Vin):
*   cycle      2     3     4     5     6     7
*   Vin      +0.1  -0.1  -0.1  +0.1  +0.1  -0.1
*   D1         0    -1     0    +1     0     0
*   residue  +0.2  +0.6  -0.2  -0.6  +0.2  -0.2
*   D2         0    +1     0    -1    +1    -1
VINP inp_s 0 pwl(
+ 0 0.850
+ {t0+2*per+4n} 0.850 {t0+2*per+5n} 0.900
+ {t0+3*per+4n} 0.900 {t0+3*per+5n} 0.800
+ {t0+4*per+4n} 0.800 {t0+4*per+5n} 0.800
+ {t0+5*per+4n} 0.800 {t0+5*per+5n} 0.900
+ {t0+6*per+4n} 0.900 {t0+6*per+5n} 0.900
+ {t0+7*per+4n} 0.900 {t0+7*per+5n} 0.800)
VINN inn_s 0 pwl(
+ 0 0.850
+ {t0+2*per+4n} 0.850 {t0+2*per+5n} 0.800
+ {t0+3*per+4n} 0.800 {t0+3*per+5n} 0.900
+ {t0+4*per+4n} 0.900 {t0+4*per+5n} 0.900
+ {t0+5*per+4n} 0.900 {t0+5*per+5n} 0.800
+ {t0+6*per+4n} 0.800 {t0+6*per+5n} 0.800

* ------------------------------------------------------------------ forced decisions
* H and L as the comparators would give them (D = +1: both high, D = 0: L
* high, D = -1: both low), changed while each MDAC samples: 20 ns after the
* clock rise for stage 1, which amplifies in phase 2, and 70 ns after it for
* the half stage, which amplifies in phase 1.
+ {t0+7*per+4n} 0.800 {t0+7*per+5n} 0.900)

VH1 h1 0 pwl(
+ 0 0
+ {t0+5*per+20n} 0 {t0+5*per+21n} {vdd}
+ {t0+6*per+20n} {vdd} {t0+6*per+21n} 0)
VHB1 hb1 0 pwl(
+ 0 {vdd}
+ {t0+5*per+20n} {vdd} {t0+5*per+21n} 0
+ {t0+6*per+20n} 0 {t0+6*per+21n} {vdd})
VL1 l1 0 pwl(
+ 0 {vdd}
+ {t0+3*per+20n} {vdd} {t0+3*per+21n} 0
+ {t0+4*per+20n} 0 {t0+4*per+21n} {vdd})
VLB1 lb1 0 pwl(
+ 0 0
+ {t0+3*per+20n} 0 {t0+3*per+21n} {vdd}
+ {t0+4*per+20n} {vdd} {t0+4*per+21n} 0)

VH2 h2 0 pwl(
+ 0 0
+ {t0+3*per+70n} 0 {t0+3*per+71n} {vdd}
+ {t0+4*per+70n} {vdd} {t0+4*per+71n} 0
+ {t0+6*per+70n} 0 {t0+6*per+71n} {vdd}
+ {t0+7*per+70n} {vdd} {t0+7*per+71n} 0)
VHB2 hb2 0 pwl(
+ 0 {vdd}
+ {t0+3*per+70n} {vdd} {t0+3*per+71n} 0
+ {t0+4*per+70n} 0 {t0+4*per+71n} {vdd}
+ {t0+6*per+70n} {vdd} {t0+6*per+71n} 0
+ {t0+7*per+70n} 0 {t0+7*per+71n} {vdd})
VL2 l2 0 pwl(
+ 0 {vdd}
+ {t0+5*per+70n} {vdd} {t0+5*per+71n} 0
+ {t0+6*per+70n} 0 {t0+6*per+71n} {vdd}
+ {t0+7*per+70n} {vdd} {t0+7*per+71n} 0
+ {t0+8*per+70n} 0 {t0+8*per+71n} {vdd})
VLB2 lb2 0 pwl(
+ 0 0
+ {t0+5*per+70n} 0 {t0+5*per+71n} {vdd}
+ {t0+6*per+70n} {vdd} {t0+6*per+71n} 0
+ {t0+7*per+70n} 0 {t0+7*per+71n} {vdd}
+ {t0+8*per+70n} {vdd} {t0+8*per+71n} 0)

* ------------------------------------------------------------------ clock, ladder and bias
XCLK  vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb clkd clock_generator
XREF  0 vrefp vrefn vcm v105 v095 v085 v075 v065 reference_ladder
XBIAS vdd 0 ibias vbn vbnc vbp vbpc vcmb vcmx bias

* ------------------------------------------------------------------ stage 1
* driven through 50 Ohm a side; its comparators strobe and kick as in the
* converter, with their decisions left unused
RINP  inp_s  inp  50
RINN  inn_s  inn  50
XC1H  vdd 0 inp inn v095 v075 p1eb q1h q1hb comparator
XC1L  vdd 0 inp inn v075 v095 p1eb q1l q1lb comparator
XM1   vdd 0 inp inn o1p o1n vrefp vrefn vcm vcmx h1 hb1 l1 lb1
+ p1 p1b p1e p1eb p2 p2b vbn vbnc vbp vbpc vcmb mdac_full

* ------------------------------------------------------------------ half stage
* stage 2 of the pipeline, on the stage-1 residue
XC2H  vdd 0 o1p o1n v095 v075 p2eb q2h q2hb comparator
XC2L  vdd 0 o1p o1n v075 v095 p2eb q2l q2lb comparator
XM2   vdd 0 o1p o1n o2p o2n vrefp vrefn vcm vcmx h2 hb2 l2 lb2
+ p2 p2b p2e p2eb p1 p1b vbn vbnc vbp vbpc vcmb mdac_half

* ------------------------------------------------------------------ next stage
XS3   vdd 0 o2p o2n o3p o3n vrefp vrefn vcm vcmx v095 v075 h3 l3
+ p1 p1b p1e p1eb p2 p2b vbn vbnc vbp vbpc vcmb stage_half

* ------------------------------------------------------------------ loads
CQ1H  q1h  0 10f
CQ1HB q1hb 0 10f
CQ1L  q1l  0 10f
CQ1LB q1lb 0 10f
CQ2H  q2h  0 10f
CQ2HB q2hb 0 10f
CQ2L  q2l  0 10f
CQ2LB q2lb 0 10f

* clock lines across three stages, estimate
CWP1  p1  0 30f
CWP1B p1b 0 30f
CWP2  p2  0 30f
CWP2B p2b 0 30f

.tran 0.5n {t0+9.7*per}

.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vdd) v(inp) v(inn) v(o1p) v(o1n) v(h1) v(l1) v(o2p) v(o2n) v(h2) v(l2) v(vrefp) v(vrefn) v(p1e) v(p2e)
run
wrdata forced_pairs.txt v(vdd) v(inp) v(inn) v(o1p) v(o1n) v(h1) v(l1) v(o2p) v(o2n) v(h2) v(l2) v(vrefp) v(vrefn) v(p1e) v(p2e)
.endc
.end
