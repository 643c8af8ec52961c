convert: whole converter on transistors, 16 DC inputs, correction RTL in Icarus
* ----------------------------------------------------------------------------
* convert.sp  whole-converter codes and power
* ----------------------------------------------------------------------------
.param vdd  = 1.8
.param fs   = 10e6
.param per  = {1/fs}
.param t0   = 200n
.param ibias = {10u*fs/10e6}
.param ramp  = 100n
.param powerup = 1

.include $ROOT/cells/stage_full.spice
.include $ROOT/cells/stage_half.spice
.include $ROOT/cells/flash.spice
.include $ROOT/cells/clockpipe.spice

* supply, references and bias current ramped from zero, so every
* switched-capacitor node starts uncharged
.include $ROOT/benches/sources.inc

* correction logic reset, released after the first cycle
VRST  rst    0      pwl(0 0 {t0+1.25*per} 0 {t0+1.25*per+1n} {vdd})

* input: six lead-in cycles at mid-scale, then the centres of codes 17 n
* (n = 0 to 15) in the order 7 j mod 16, each 4 ns after a rise of the bench
* clock, once stage 2 has sampled (as in residue). These inputs give every
* stage all three decisions and the flash all four codes.
VINP inp_s 0 pwl(
+ 0 0 100n 0.85
+ {t0+6*per+4n} 0.8500000 {t0+6*per+5n} 0.4515625
+ {t0+7*per+4n} 0.4515625 {t0+7*per+5n} 0.8234375
+ {t0+8*per+4n} 0.8234375 {t0+8*per+5n} 1.1953125
+ {t0+9*per+4n} 1.1953125 {t0+9*per+5n} 0.7171875
+ {t0+10*per+4n} 0.7171875 {t0+10*per+5n} 1.0890625
+ {t0+11*per+4n} 1.0890625 {t0+11*per+5n} 0.6109375
+ {t0+12*per+4n} 0.6109375 {t0+12*per+5n} 0.9828125
+ {t0+13*per+4n} 0.9828125 {t0+13*per+5n} 0.5046875
+ {t0+14*per+4n} 0.5046875 {t0+14*per+5n} 0.8765625
+ {t0+15*per+4n} 0.8765625 {t0+15*per+5n} 1.2484375
+ {t0+16*per+4n} 1.2484375 {t0+16*per+5n} 0.7703125
+ {t0+17*per+4n} 0.7703125 {t0+17*per+5n} 1.1421875
+ {t0+18*per+4n} 1.1421875 {t0+18*per+5n} 0.6640625
+ {t0+19*per+4n} 0.6640625 {t0+19*per+5n} 1.0359375
+ {t0+20*per+4n} 1.0359375 {t0+20*per+5n} 0.5578125
+ {t0+21*per+4n} 0.5578125 {t0+21*per+5n} 0.9296875
+ {t0+22*per+4n} 0.9296875 {t0+22*per+5n} 0.8500000)
VINN inn_s 0 pwl(
+ 0 0 100n 0.85
+ {t0+6*per+4n} 0.8500000 {t0+6*per+5n} 1.2484375
+ {t0+7*per+4n} 1.2484375 {t0+7*per+5n} 0.8765625
+ {t0+8*per+4n} 0.8765625 {t0+8*per+5n} 0.5046875
+ {t0+9*per+4n} 0.5046875 {t0+9*per+5n} 0.9828125
+ {t0+10*per+4n} 0.9828125 {t0+10*per+5n} 0.6109375
+ {t0+11*per+4n} 0.6109375 {t0+11*per+5n} 1.0890625
+ {t0+12*per+4n} 1.0890625 {t0+12*per+5n} 0.7171875
+ {t0+13*per+4n} 0.7171875 {t0+13*per+5n} 1.1953125
+ {t0+14*per+4n} 1.1953125 {t0+14*per+5n} 0.8234375
+ {t0+15*per+4n} 0.8234375 {t0+15*per+5n} 0.4515625
+ {t0+16*per+4n} 0.4515625 {t0+16*per+5n} 0.9296875
+ {t0+17*per+4n} 0.9296875 {t0+17*per+5n} 0.5578125
+ {t0+18*per+4n} 0.5578125 {t0+18*per+5n} 1.0359375
+ {t0+19*per+4n} 1.0359375 {t0+19*per+5n} 0.6640625
+ {t0+20*per+4n} 0.6640625 {t0+20*per+5n} 1.1421875
+ {t0+21*per+4n} 1.1421875 {t0+21*per+5n} 0.7703125
+ {t0+22*per+4n} 0.7703125 {t0+22*per+5n} 0.8500000)
RINP  inp_s  inp    50
RINN  inn_s  inn    50

* converter
XADC vdd 0 inp inn vrefp vrefn vcm ibias clk h1 h2 h3 h4 h5 h6 l1 l2 l3 l4 l5 l6
+ f1 f2 f3 clkd clockpipe

* correction logic through d_cosim; Icarus takes the first node as the MSB
.model correction_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/clockpipe_correction_cosim.vvp"]
* One threshold for both levels: between two thresholds the bridge drives an
* unknown, and Icarus takes 0 to X and X to 1 as two clock edges.
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
ABITS [f3 f2 f1 l6 l5 l4 l3 l2 l1 h6 h5 h4 h3 h2 h1 rst clkd]
+ [b16 b15 b14 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0] to_logic
ALOGIC [b16 b15 b14 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0]
+ [q7 q6 q5 q4 q3 q2 q1 q0] correction_logic
AWORD [q7 q6 q5 q4 q3 q2 q1 q0] [d7 d6 d5 d4 d3 d2 d1 d0] to_analog

* logic input loads, estimate
CH1 h1 0 5f
CH2 h2 0 5f
CH3 h3 0 5f
CH4 h4 0 5f
CH5 h5 0 5f
CH6 h6 0 5f
CL1 l1 0 5f
CL2 l2 0 5f
CL3 l3 0 5f
CL4 l4 0 5f
CL5 l5 0 5f
CL6 l6 0 5f
CF1 f1 0 5f
CF2 f2 0 5f
CF3 f3 0 5f
CCD clkd 0 20f

* A code is judged to 1 LSB (6.25 mV), so the default relative tolerance
* serves here and keeps the slow corners within the 10 minute run budget.
.option reltol=1e-3

.tran 0.5n {t0+27*per}

.control
set noaskquit
set wr_singlescale
set wr_vecnames
* twelve digits, so that steps of less than 10 fs near a clock edge keep
* distinct times in the table
set numdgt=12
save v(vdd) v(inp) v(inn) v(clkd) v(xadc.p1e) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
+ v(h1) v(h2) v(h3) v(h4) v(h5) v(h6) v(l1) v(l2) v(l3) v(l4) v(l5) v(l6) v(f1) v(f2) v(f3)
+ v(xadc.o1p) v(xadc.o1n) v(xadc.o2p) v(xadc.o2n) v(xadc.o3p) v(xadc.o3n)
+ v(xadc.o4p) v(xadc.o4n) v(xadc.o5p) v(xadc.o5n) v(xadc.o6p) v(xadc.o6n)
+ v(vrefp_s) v(vrefn_s) v(vcm_s) i(vdd) i(vrp) i(vrn) i(vcm)
run

* power that the supply and reference sources deliver (IB draws from vdd)
let power = -(v(vdd)*i(vdd) + v(vrefp_s)*i(vrp) + v(vrefn_s)*i(vrn) + v(vcm_s)*i(vcm))
wrdata convert.txt v(vdd) v(inp) v(inn) v(clkd) v(xadc.p1e) power
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
+ v(h1) v(h2) v(h3) v(h4) v(h5) v(h6) v(l1) v(l2) v(l3) v(l4) v(l5) v(l6) v(f1) v(f2) v(f3)
+ v(xadc.o1p) v(xadc.o1n) v(xadc.o2p) v(xadc.o2n) v(xadc.o3p) v(xadc.o3n)
+ v(xadc.o4p) v(xadc.o4n) v(xadc.o5p) v(xadc.o5n) v(xadc.o6p) v(xadc.o6n)
.endc
.end
