mismatch_mdac: stage-1 and half-stage MDAC ratio, gain and offset with the decisions forced by the bench
* ----------------------------------------------------------------------------
* mismatch_mdac.sp  MDAC ratio and offset from forced-decision pairs
* ----------------------------------------------------------------------------
.param vdd  = 1.8
.param fs   = 10e6
.param per  = {1/fs}
.param t0   = {per/4}
.param ibias = {10u*fs/10e6}
.param ramp = 100n
.param powerup = 0

* ------------------------------------------------------------------ sources
.include $ROOT/benches/sources.inc

* ------------------------------------------------------------------ input
* Two lead-in cycles at zero, then ten levels (+-0.04, 0.12, 0.20, 0.28 and
* 0.36 V differential), each converted once at D = 0 and once at D = sign(Vin).
* The twenty conversions are ordered so that consecutive inputs and
* consecutive residues differ by at least 0.16 V, and every residue lies
* within +-0.72 V. Each level starts 4 ns after a rise of the bench clock, as
* in the residue bench. Both MDACs take this sequence.
VINP inp_s 0 pwl(
+ 0 0.850
+ {t0+2*per+4n} 0.850 {t0+2*per+5n} 0.750
+ {t0+3*per+4n} 0.750 {t0+3*per+5n} 1.030
+ {t0+4*per+4n} 1.030 {t0+4*per+5n} 0.910
+ {t0+5*per+4n} 0.910 {t0+5*per+5n} 0.750
+ {t0+6*per+4n} 0.750 {t0+6*per+5n} 1.030
+ {t0+7*per+4n} 1.030 {t0+7*per+5n} 0.710
+ {t0+8*per+4n} 0.710 {t0+8*per+5n} 0.950
+ {t0+9*per+4n} 0.950 {t0+9*per+5n} 0.790
+ {t0+10*per+4n} 0.790 {t0+10*per+5n} 0.910
+ {t0+11*per+4n} 0.910 {t0+11*per+5n} 0.670
+ {t0+12*per+4n} 0.670 {t0+12*per+5n} 0.830
+ {t0+13*per+4n} 0.830 {t0+13*per+5n} 0.710
+ {t0+14*per+4n} 0.710 {t0+14*per+5n} 0.950
+ {t0+15*per+4n} 0.950 {t0+15*per+5n} 0.830
+ {t0+16*per+4n} 0.830 {t0+16*per+5n} 0.990
+ {t0+17*per+4n} 0.990 {t0+17*per+5n} 0.670
+ {t0+18*per+4n} 0.670 {t0+18*per+5n} 0.990
+ {t0+19*per+4n} 0.990 {t0+19*per+5n} 0.870
+ {t0+20*per+4n} 0.870 {t0+20*per+5n} 0.790
+ {t0+21*per+4n} 0.790 {t0+21*per+5n} 0.870)
VINN inn_s 0 pwl(
+ 0 0.850
+ {t0+2*per+4n} 0.850 {t0+2*per+5n} 0.950
+ {t0+3*per+4n} 0.950 {t0+3*per+5n} 0.670
+ {t0+4*per+4n} 0.670 {t0+4*per+5n} 0.790
+ {t0+5*per+4n} 0.790 {t0+5*per+5n} 0.950
+ {t0+6*per+4n} 0.950 {t0+6*per+5n} 0.670
+ {t0+7*per+4n} 0.670 {t0+7*per+5n} 0.990
+ {t0+8*per+4n} 0.990 {t0+8*per+5n} 0.750
+ {t0+9*per+4n} 0.750 {t0+9*per+5n} 0.910
+ {t0+10*per+4n} 0.910 {t0+10*per+5n} 0.790
+ {t0+11*per+4n} 0.790 {t0+11*per+5n} 1.030
+ {t0+12*per+4n} 1.030 {t0+12*per+5n} 0.870
+ {t0+13*per+4n} 0.870 {t0+13*per+5n} 0.990
+ {t0+14*per+4n} 0.990 {t0+14*per+5n} 0.750
+ {t0+15*per+4n} 0.750 {t0+15*per+5n} 0.870
+ {t0+16*per+4n} 0.870 {t0+16*per+5n} 0.710
+ {t0+17*per+4n} 0.710 {t0+17*per+5n} 1.030
+ {t0+18*per+4n} 1.030 {t0+18*per+5n} 0.710
+ {t0+19*per+4n} 0.710 {t0+19*per+5n} 0.830
+ {t0+20*per+4n} 0.830 {t0+20*per+5n} 0.910
+ {t0+21*per+4n} 0.910 {t0+21*per+5n} 0.830)

* ------------------------------------------------------------------ forced decisions
* H and L as the comparators would give them (D = +1: both high, D = 0: L
* high, D = -1: both low), changed while the MDAC samples: 20 ns after the
* clock rise for stage 1, which amplifies in phase 2, and 70 ns after it for
* the half stage, which amplifies in phase 1.
VH1 h1 0 pwl(
+ 0 0
+ {t0+3*per+20n} 0 {t0+3*per+21n} {vdd}
+ {t0+4*per+20n} {vdd} {t0+4*per+21n} 0
+ {t0+10*per+20n} 0 {t0+10*per+21n} {vdd}
+ {t0+11*per+20n} {vdd} {t0+11*per+21n} 0
+ {t0+14*per+20n} 0 {t0+14*per+21n} {vdd}
+ {t0+15*per+20n} {vdd} {t0+15*per+21n} 0
+ {t0+18*per+20n} 0 {t0+18*per+21n} {vdd}
+ {t0+20*per+20n} {vdd} {t0+20*per+21n} 0)
VHB1 hb1 0 pwl(
+ 0 {vdd}
+ {t0+3*per+20n} {vdd} {t0+3*per+21n} 0
+ {t0+4*per+20n} 0 {t0+4*per+21n} {vdd}
+ {t0+10*per+20n} {vdd} {t0+10*per+21n} 0
+ {t0+11*per+20n} 0 {t0+11*per+21n} {vdd}
+ {t0+14*per+20n} {vdd} {t0+14*per+21n} 0
+ {t0+15*per+20n} 0 {t0+15*per+21n} {vdd}
+ {t0+18*per+20n} {vdd} {t0+18*per+21n} 0
+ {t0+20*per+20n} 0 {t0+20*per+21n} {vdd})
VL1 l1 0 pwl(
+ 0 {vdd}
+ {t0+5*per+20n} {vdd} {t0+5*per+21n} 0
+ {t0+6*per+20n} 0 {t0+6*per+21n} {vdd}
+ {t0+11*per+20n} {vdd} {t0+11*per+21n} 0
+ {t0+14*per+20n} 0 {t0+14*per+21n} {vdd}
+ {t0+20*per+20n} {vdd} {t0+20*per+21n} 0
+ {t0+21*per+20n} 0 {t0+21*per+21n} {vdd})
VLB1 lb1 0 pwl(
+ 0 0
+ {t0+5*per+20n} 0 {t0+5*per+21n} {vdd}
+ {t0+6*per+20n} {vdd} {t0+6*per+21n} 0
+ {t0+11*per+20n} 0 {t0+11*per+21n} {vdd}
+ {t0+14*per+20n} {vdd} {t0+14*per+21n} 0
+ {t0+20*per+20n} 0 {t0+20*per+21n} {vdd}
+ {t0+21*per+20n} {vdd} {t0+21*per+21n} 0)

VH2 h2 0 pwl(
+ 0 0
+ {t0+3*per+70n} 0 {t0+3*per+71n} {vdd}
+ {t0+4*per+70n} {vdd} {t0+4*per+71n} 0
+ {t0+10*per+70n} 0 {t0+10*per+71n} {vdd}
+ {t0+11*per+70n} {vdd} {t0+11*per+71n} 0
+ {t0+14*per+70n} 0 {t0+14*per+71n} {vdd}
+ {t0+15*per+70n} {vdd} {t0+15*per+71n} 0
+ {t0+18*per+70n} 0 {t0+18*per+71n} {vdd}
+ {t0+20*per+70n} {vdd} {t0+20*per+71n} 0)
VHB2 hb2 0 pwl(
+ 0 {vdd}
+ {t0+3*per+70n} {vdd} {t0+3*per+71n} 0
+ {t0+4*per+70n} 0 {t0+4*per+71n} {vdd}
+ {t0+10*per+70n} {vdd} {t0+10*per+71n} 0
+ {t0+11*per+70n} 0 {t0+11*per+71n} {vdd}
+ {t0+14*per+70n} {vdd} {t0+14*per+71n} 0
+ {t0+15*per+70n} 0 {t0+15*per+71n} {vdd}
+ {t0+18*per+70n} {vdd} {t0+18*per+71n} 0
+ {t0+20*per+70n} 0 {t0+20*per+71n} {vdd})
VL2 l2 0 pwl(
+ 0 {vdd}
+ {t0+5*per+70n} {vdd} {t0+5*per+71n} 0
+ {t0+6*per+70n} 0 {t0+6*per+71n} {vdd}
+ {t0+11*per+70n} {vdd} {t0+11*per+71n} 0
+ {t0+14*per+70n} 0 {t0+14*per+71n} {vdd}
+ {t0+20*per+70n} {vdd} {t0+20*per+71n} 0
+ {t0+21*per+70n} 0 {t0+21*per+71n} {vdd})
VLB2 lb2 0 pwl(
+ 0 0
+ {t0+5*per+70n} 0 {t0+5*per+71n} {vdd}
+ {t0+6*per+70n} {vdd} {t0+6*per+71n} 0
+ {t0+11*per+70n} 0 {t0+11*per+71n} {vdd}
+ {t0+14*per+70n} {vdd} {t0+14*per+71n} 0
+ {t0+20*per+70n} 0 {t0+20*per+71n} {vdd}
+ {t0+21*per+70n} {vdd} {t0+21*per+71n} 0)

* ------------------------------------------------------------------ clock, ladder and bias
XCLK  vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb clkd clock_generator
XREF  0 vrefp vrefn vcm v105 v095 v085 v075 v065 reference_ladder
XBIAS vdd 0 ibias vbn vbnc vbp vbpc vcmb vcmx bias

* ------------------------------------------------------------------ stage 1
* Driven through 50 Ohm a side
RINP  inp_s  inp  50
RINN  inn_s  inn  50
XM1   vdd 0 inp inn o1p o1n vrefp vrefn vcm vcmx h1 hb1 l1 lb1
+ p1 p1b p1e p1eb p2 p2b vbn vbnc vbp vbpc vcmb mdac_full

* ------------------------------------------------------------------ half stage
* Driven from the bench through 1 kOhm a side, so that its sampling network
* sees a finite source as it does at the stage-1 output. Its held input is
* read at its own port.
RI2P  inp_s  i2p  1k
RI2N  inn_s  i2n  1k
XM2   vdd 0 i2p i2n o2p o2n vrefp vrefn vcm vcmx h2 hb2 l2 lb2
+ p2 p2b p2e p2eb p1 p1b vbn vbnc vbp vbpc vcmb mdac_half

* ------------------------------------------------------------------ sub-ADC and next-stage loads
* Fixed capacitors stand for the comparators on each MDAC input and for the
* stage_half that each MDAC drives, which cuts a run at tt from about 140 s to
* 52 s on one thread. Each value is the small-signal capacitance of the real
* load at tt: a stage_half input in its sampling phase (394 fF a side, the
* load while the output is read), two comparator inputs in reset (7 fF each),
* and on the clock lines the mean of the on and off gate loads of two
* stage_half and two comparator strobes, taken while the half-stage output
* reset was 2/4 and not redone for its 6/12. The next stage's own disturbance at
* its sampling edge is left out with it, so the figures read at the edge are
* those of the MDAC alone.
CL1P  o1p   0  394f
CL1N  o1n   0  394f
CL2P  o2p   0  394f
CL2N  o2n   0  394f
CC1P  inp   0  14f
CC1N  inn   0  14f
CC2P  i2p   0  14f
CC2N  i2n   0  14f
CLP1   p1    0  94f
CLP1B  p1b   0  104f
CLP1E  p1e   0  24f
CLP1EB p1eb  0  85f
CLP2   p2    0  94f
CLP2B  p2b   0  104f
CLP2E  p2e   0  24f
CLP2EB p2eb  0  85f

* ------------------------------------------------------------------ wire loads
* clock lines across four stages, estimate
CWP1  p1  0 30f
CWP1B p1b 0 30f
CWP2  p2  0 30f
CWP2B p2b 0 30f

.tran 0.5n {t0+22.7*per}

.control
set noaskquit
set wr_singlescale
set wr_vecnames
* twelve digits, so that steps of less than 10 fs near a clock edge keep
* distinct times in the table
set numdgt=12
save v(vdd) v(inp) v(inn) v(o1p) v(o1n) v(h1) v(l1) v(i2p) v(i2n) v(o2p) v(o2n) v(h2) v(l2) v(vrefp) v(vrefn) v(p1e) v(p2e)
run
wrdata mismatch_mdac.txt v(vdd) v(inp) v(inn) v(o1p) v(o1n) v(h1) v(l1) v(i2p) v(i2n) v(o2p) v(o2n) v(h2) v(l2) v(vrefp) v(vrefn) v(p1e) v(p2e)
.endc
.end
