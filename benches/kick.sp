kick: stage-6 outputs and flash comparator nodes through the strobe
* ----------------------------------------------------------------------------
* kick.sp  flash comparator kick into the driving half stage
* ----------------------------------------------------------------------------
.param vdd   = 1.8
.param per   = 100n
.param t0    = 25n
.param ibias = 10u
.param ramp  = 100n
.param powerup = 0

.include $ROOT/cells/stage_half.spice
.include $ROOT/cells/flash.spice

.include $ROOT/benches/sources.inc

* stage 6 at +0.6 V, so that it decides D = +1 and puts +0.4 V, the
* threshold of the flash's F3, on the flash's inputs
VINP  inp_s  0  1.15
VINN  inn_s  0  0.55
RINP  inp_s  inp  50
RINN  inn_s  inn  50

XCLK  vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb clkd clock_generator
XREF  0 vrefp vrefn vcm v105 v095 v085 v075 v065 reference_ladder
XBIAS vdd 0 ibias vbn vbnc vbp vbpc vcmb vcmx bias

XS6   vdd 0 inp inn o6p o6n vrefp vrefn vcm vcmx v095 v075 h6 l6
+     p2 p2b p2e p2eb p1 p1b vbn vbnc vbp vbpc vcmb stage_half
XFL   vdd 0 o6p o6n vcmx vcm v105 v085 v065 f1 f2 f3
+     p1 p1b p1e p1eb p2 p2b flash

CWP1EB p1eb 0 60f
CWP2EB p2eb 0 60f

.tran 20p 560n

.control
set noaskquit
save v(o6p) v(o6n) v(p1e) v(v105) v(v065) v(xfl.xc3.tail) v(xfl.xc3.xa) v(xfl.xc3.xb) v(f3)
run

* the fifth strobe of the flash, and the nodes around it
meas tran strobe when v(p1e)=0.9 fall=5
let offsets = vector(7)
let offsets[0] = -0.5n
let offsets[1] = 0
let offsets[2] = 0.05n
let offsets[3] = 0.1n
let offsets[4] = 0.15n
let offsets[5] = 0.2n
let offsets[6] = 0.3n
let k = 0
repeat 7
  let at = strobe + offsets[k]
  let ps = offsets[k]*1e12
  meas tran outp find v(o6p) at=$&at
  meas tran outn find v(o6n) at=$&at
  meas tran taps find v(v105) at=$&at
  meas tran tapn find v(v065) at=$&at
  meas tran tail find v(xfl.xc3.tail) at=$&at
  meas tran xa find v(xfl.xc3.xa) at=$&at
  meas tran xb find v(xfl.xc3.xb) at=$&at
  let common = (outp + outn)/2
  let difference = outp - outn
  let threshold = taps - tapn
  echo "strobe $&ps ps: output common $&common V, difference $&difference V, threshold $&threshold V, tail $&tail V, xa $&xa V, xb $&xb V"
  let k = k + 1
end
meas tran decision find v(f3) at=550n
.endc
.end
