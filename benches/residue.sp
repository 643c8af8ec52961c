residue: stage-1 residue against the chosen DAC level, with stage_half load
* ----------------------------------------------------------------------------
* residue.sp  stage-1 and stage-2 residue error over 33 inputs
* ----------------------------------------------------------------------------
.param vdd  = 1.8
.param fs   = 10e6
.param per  = {1/fs}
.param t0   = {per/4}
.param ibias = {10u*fs/10e6}
.param ramp = 100n
.param powerup = 0

.include $ROOT/cells/stage_full.spice
.include $ROOT/cells/stage_half.spice

.include $ROOT/benches/sources.inc

* input: three lead-in cycles at mid-scale, then 33 levels from -0.8 V to
* +0.8 V in steps of 50 mV, in the order 13 k mod 33, so that consecutive
* samples are far apart. Each level starts 4 ns after a rise of the bench
* clock, once stage 2 has sampled and before phase 1 closes the input
* switches. A step at the clock edge itself reached the bottom plates
* through the open input switches of the drawn MDAC while stage 2 sampled.
VINP inp_s 0 pwl(
+ 0 0.85
+ {t0+3*per+4n} 0.850 {t0+3*per+5n} 0.450
+ {t0+4*per+4n} 0.450 {t0+4*per+5n} 0.775
+ {t0+5*per+4n} 0.775 {t0+5*per+5n} 1.100
+ {t0+6*per+4n} 1.100 {t0+6*per+5n} 0.600
+ {t0+7*per+4n} 0.600 {t0+7*per+5n} 0.925
+ {t0+8*per+4n} 0.925 {t0+8*per+5n} 1.250
+ {t0+9*per+4n} 1.250 {t0+9*per+5n} 0.750
+ {t0+10*per+4n} 0.750 {t0+10*per+5n} 1.075
+ {t0+11*per+4n} 1.075 {t0+11*per+5n} 0.575
+ {t0+12*per+4n} 0.575 {t0+12*per+5n} 0.900
+ {t0+13*per+4n} 0.900 {t0+13*per+5n} 1.225
+ {t0+14*per+4n} 1.225 {t0+14*per+5n} 0.725
+ {t0+15*per+4n} 0.725 {t0+15*per+5n} 1.050
+ {t0+16*per+4n} 1.050 {t0+16*per+5n} 0.550
+ {t0+17*per+4n} 0.550 {t0+17*per+5n} 0.875
+ {t0+18*per+4n} 0.875 {t0+18*per+5n} 1.200
+ {t0+19*per+4n} 1.200 {t0+19*per+5n} 0.700
+ {t0+20*per+4n} 0.700 {t0+20*per+5n} 1.025
+ {t0+21*per+4n} 1.025 {t0+21*per+5n} 0.525
+ {t0+22*per+4n} 0.525 {t0+22*per+5n} 0.850
+ {t0+23*per+4n} 0.850 {t0+23*per+5n} 1.175
+ {t0+24*per+4n} 1.175 {t0+24*per+5n} 0.675
+ {t0+25*per+4n} 0.675 {t0+25*per+5n} 1.000
+ {t0+26*per+4n} 1.000 {t0+26*per+5n} 0.500
+ {t0+27*per+4n} 0.500 {t0+27*per+5n} 0.825
+ {t0+28*per+4n} 0.825 {t0+28*per+5n} 1.150
+ {t0+29*per+4n} 1.150 {t0+29*per+5n} 0.650
+ {t0+30*per+4n} 0.650 {t0+30*per+5n} 0.975
+ {t0+31*per+4n} 0.975 {t0+31*per+5n} 0.475
+ {t0+32*per+4n} 0.475 {t0+32*per+5n} 0.800
+ {t0+33*per+4n} 0.800 {t0+33*per+5n} 1.125
+ {t0+34*per+4n} 1.125 {t0+34*per+5n} 0.625
+ {t0+35*per+4n} 0.625 {t0+35*per+5n} 0.950)
VINN inn_s 0 pwl(
+ 0 0.85
+ {t0+3*per+4n} 0.850 {t0+3*per+5n} 1.250
+ {t0+4*per+4n} 1.250 {t0+4*per+5n} 0.925
+ {t0+5*per+4n} 0.925 {t0+5*per+5n} 0.600
+ {t0+6*per+4n} 0.600 {t0+6*per+5n} 1.100
+ {t0+7*per+4n} 1.100 {t0+7*per+5n} 0.775
+ {t0+8*per+4n} 0.775 {t0+8*per+5n} 0.450
+ {t0+9*per+4n} 0.450 {t0+9*per+5n} 0.950
+ {t0+10*per+4n} 0.950 {t0+10*per+5n} 0.625
+ {t0+11*per+4n} 0.625 {t0+11*per+5n} 1.125
+ {t0+12*per+4n} 1.125 {t0+12*per+5n} 0.800
+ {t0+13*per+4n} 0.800 {t0+13*per+5n} 0.475
+ {t0+14*per+4n} 0.475 {t0+14*per+5n} 0.975
+ {t0+15*per+4n} 0.975 {t0+15*per+5n} 0.650
+ {t0+16*per+4n} 0.650 {t0+16*per+5n} 1.150
+ {t0+17*per+4n} 1.150 {t0+17*per+5n} 0.825
+ {t0+18*per+4n} 0.825 {t0+18*per+5n} 0.500
+ {t0+19*per+4n} 0.500 {t0+19*per+5n} 1.000
+ {t0+20*per+4n} 1.000 {t0+20*per+5n} 0.675
+ {t0+21*per+4n} 0.675 {t0+21*per+5n} 1.175
+ {t0+22*per+4n} 1.175 {t0+22*per+5n} 0.850
+ {t0+23*per+4n} 0.850 {t0+23*per+5n} 0.525
+ {t0+24*per+4n} 0.525 {t0+24*per+5n} 1.025
+ {t0+25*per+4n} 1.025 {t0+25*per+5n} 0.700
+ {t0+26*per+4n} 0.700 {t0+26*per+5n} 1.200
+ {t0+27*per+4n} 1.200 {t0+27*per+5n} 0.875
+ {t0+28*per+4n} 0.875 {t0+28*per+5n} 0.550
+ {t0+29*per+4n} 0.550 {t0+29*per+5n} 1.050
+ {t0+30*per+4n} 1.050 {t0+30*per+5n} 0.725
+ {t0+31*per+4n} 0.725 {t0+31*per+5n} 1.225
+ {t0+32*per+4n} 1.225 {t0+32*per+5n} 0.900
+ {t0+33*per+4n} 0.900 {t0+33*per+5n} 0.575
+ {t0+34*per+4n} 0.575 {t0+34*per+5n} 1.075
+ {t0+35*per+4n} 1.075 {t0+35*per+5n} 0.750)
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

.tran 0.5n {37.3*per}

.control
set noaskquit
set wr_singlescale
set wr_vecnames
* twelve digits, so that steps of less than 10 fs near a clock edge keep
* distinct times in the table
set numdgt=12
save v(vdd) v(inp) v(inn) v(o1p) v(o1n) v(o2p) v(o2n) v(h1) v(l1) v(h2) v(l2) v(p1e) v(p2e)
run
wrdata residue.txt v(vdd) v(inp) v(inn) v(o1p) v(o1n) v(o2p) v(o2n) v(h1) v(l1) v(h2) v(l2) v(p1e) v(p2e)
.endc
.end
