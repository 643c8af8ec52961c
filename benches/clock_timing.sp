clock_timing: non-overlap gaps, early-phase lead, skew and power of clock_generator
* ----------------------------------------------------------------------------
* clock_timing.sp  clock generator timing and power
* ----------------------------------------------------------------------------

.param vdd     = 1.8
.param fclk    = 10e6
.param per     = {1/fclk}
.param half    = {0.5/fclk}
.param t0      = {half/2}
.param ramp    = 100n
.param powerup = 0

* no bias block here, so no bias current
.param ibias   = 0

.include $ROOT/benches/sources.inc

XDUT vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb clkd clock_generator

* switch and comparator loads as kit MIM capacitors: 1.5 pF on each main
* phase, 0.6 pF on each early phase and 1.35 pF on its complement, which
* also carries the PMOS of the summing-node switches and nine comparator
* strobes. A strobe draws 52 fC a rising edge with its kick-cancelling
* devices against 23 fC without, 0.15 pF more over nine comparators.
XC1  p1   0 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XC2  p1b  0 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XC3  p2   0 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XC4  p2b  0 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XC5  p1e  0 sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17
XC6  p1eb 0 sky130_fd_pr__cap_mim_m3_1 w=26.0  l=26.0
XC7  p2e  0 sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17
XC8  p2eb 0 sky130_fd_pr__cap_mim_m3_1 w=26.0  l=26.0
XC9  clkd 0 sky130_fd_pr__cap_mim_m3_1 w=4.85  l=4.85

.tran 5p {5.5*per}
.save v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) i(VDD)

* ------------------------------------------------------------------ gaps
* P2 is high from the operating point, so the n-th P1 fall precedes the n-th
* P2 rise and the n-th P2 fall precedes the n-th P1 rise.
.meas tran ga2 trig v(p1) val={vdd/2} fall=2 targ v(p2) val={vdd/2} rise=2
.meas tran ga3 trig v(p1) val={vdd/2} fall=3 targ v(p2) val={vdd/2} rise=3
.meas tran ga4 trig v(p1) val={vdd/2} fall=4 targ v(p2) val={vdd/2} rise=4
.meas tran gb2 trig v(p2) val={vdd/2} fall=2 targ v(p1) val={vdd/2} rise=2
.meas tran gb3 trig v(p2) val={vdd/2} fall=3 targ v(p1) val={vdd/2} rise=3
.meas tran gb4 trig v(p2) val={vdd/2} fall=4 targ v(p1) val={vdd/2} rise=4
.meas tran gap_min_ns param='1e9*min(min(min(ga2,ga3),min(ga4,gb2)),min(gb3,gb4))'
.meas tran gap_max_ns param='1e9*max(max(max(ga2,ga3),max(ga4,gb2)),max(gb3,gb4))'

* ------------------------------------------------------------------ early lead
.meas tran la2 trig v(p1e) val={vdd/2} fall=2 targ v(p1) val={vdd/2} fall=2
.meas tran la3 trig v(p1e) val={vdd/2} fall=3 targ v(p1) val={vdd/2} fall=3
.meas tran la4 trig v(p1e) val={vdd/2} fall=4 targ v(p1) val={vdd/2} fall=4
.meas tran lb2 trig v(p2e) val={vdd/2} fall=2 targ v(p2) val={vdd/2} fall=2
.meas tran lb3 trig v(p2e) val={vdd/2} fall=3 targ v(p2) val={vdd/2} fall=3
.meas tran lb4 trig v(p2e) val={vdd/2} fall=4 targ v(p2) val={vdd/2} fall=4
.meas tran lead_min_ns param='1e9*min(min(min(la2,la3),min(la4,lb2)),min(lb3,lb4))'
.meas tran lead_max_ns param='1e9*max(max(max(la2,la3),max(la4,lb2)),max(lb3,lb4))'

* ------------------------------------------------------------------ skew
.meas tran t1r  when v(p1)={vdd/2}   rise=3
.meas tran t1f  when v(p1)={vdd/2}   fall=3
.meas tran t1br when v(p1b)={vdd/2}  rise=3
.meas tran t1bf when v(p1b)={vdd/2}  fall=3
.meas tran e1r  when v(p1e)={vdd/2}  rise=3
.meas tran e1f  when v(p1e)={vdd/2}  fall=3
.meas tran e1br when v(p1eb)={vdd/2} rise=3
.meas tran e1bf when v(p1eb)={vdd/2} fall=3
.meas tran t2r  when v(p2)={vdd/2}   rise=3
.meas tran t2f  when v(p2)={vdd/2}   fall=3
.meas tran t2br when v(p2b)={vdd/2}  rise=3
.meas tran t2bf when v(p2b)={vdd/2}  fall=3
.meas tran e2r  when v(p2e)={vdd/2}  rise=3
.meas tran e2f  when v(p2e)={vdd/2}  fall=3
.meas tran e2br when v(p2eb)={vdd/2} rise=3
.meas tran e2bf when v(p2eb)={vdd/2} fall=3
.meas tran skew1 param='max(abs(t1r-t1bf),abs(t1f-t1br))'
.meas tran skew2 param='max(abs(e1r-e1bf),abs(e1f-e1br))'
.meas tran skew3 param='max(abs(t2r-t2bf),abs(t2f-t2br))'
.meas tran skew4 param='max(abs(e2r-e2bf),abs(e2f-e2br))'
.meas tran skew_max_ns param='1e9*max(max(skew1,skew2),max(skew3,skew4))'

* ------------------------------------------------------------------ edges
.meas tran p1_rise trig v(p1)  val={0.1*vdd} rise=3 targ v(p1)  val={0.9*vdd} rise=3
.meas tran p1_fall trig v(p1)  val={0.9*vdd} fall=3 targ v(p1)  val={0.1*vdd} fall=3
.meas tran e1_rise trig v(p1e) val={0.1*vdd} rise=3 targ v(p1e) val={0.9*vdd} rise=3
.meas tran e1_fall trig v(p1e) val={0.9*vdd} fall=3 targ v(p1e) val={0.1*vdd} fall=3
.meas tran edge_max_ns param='1e9*max(max(p1_rise,p1_fall),max(e1_rise,e1_fall))'

* ------------------------------------------------------------------ power
.meas tran iavg avg i(VDD) from={per} to={5*per}
.meas tran power_mw param='-1e3*vdd*iavg'

.end
