sine: whole converter on transistors, one 16-sample block of a coherent sine
* ----------------------------------------------------------------------------
* sine.sp  whole-converter codes of a sine block
* ----------------------------------------------------------------------------
.param vdd  = 1.8
.param fs   = 10e6
.param per  = {1/fs}
.param t0   = 200n
.param ibias = {10u*fs/10e6}
.param ramp  = 100n
.param powerup = 1

* 31 cycles in 64 samples (4.84375 MHz at 10 MS/s), 0.755 V differential
* peak (-0.5 dBFS), taken as four blocks of 16 samples
.param cycles  = 31
.param record  = 64
.param length  = 16
.param fin     = {cycles*fs/record}
.param amp     = 0.755249
.param block   = 0
.param turns   = {cycles*length*block/record}

.include $ROOT/cells/stage_full.spice
.include $ROOT/cells/stage_half.spice
.include $ROOT/cells/flash.spice
.include $ROOT/cells/clockpipe.spice

.include $ROOT/benches/sources.inc

* correction logic reset, released after the first cycle
VRST  rst    0      pwl(0 0 {t0+1.25*per} 0 {t0+1.25*per+1n} {vdd})

* input: the sine runs from time zero through the six lead-in cycles, scaled
* with the supply over its ramp so that no input leads an unpowered supply.
* Block k starts cycles*length*k/record turns on, so the sample instants of
* the four blocks join into one coherent record.
BINP inp_s 0 V = min(time/{ramp}, 1) * (0.85 + {amp/2}*sin(2*pi*({fin}*time + {turns})))
BINN inn_s 0 V = min(time/{ramp}, 1) * (0.85 - {amp/2}*sin(2*pi*({fin}*time + {turns})))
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

* six lead-in cycles, 16 samples and the pipeline latency of 5
.tran 0.5n {t0+27*per}

.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt=12
* The model header follows this deck's own lines when it runs from a command
* bench, so the convert bench's tolerance is set here, ahead of the run.
option reltol=1e-3
save v(vdd) v(inp) v(inn) v(clkd) v(xadc.p1e) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
+ v(vrefp_s) v(vrefn_s) v(vcm_s) i(vdd) i(vrp) i(vrn) i(vcm)
run

* power that the supply and reference sources deliver (IB draws from vdd)
let power = -(v(vdd)*i(vdd) + v(vrefp_s)*i(vrp) + v(vrefn_s)*i(vrn) + v(vcm_s)*i(vcm))
wrdata sine.txt v(vdd) v(inp) v(inn) v(clkd) v(xadc.p1e) power
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
.endc
.end
