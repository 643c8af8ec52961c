aperture: stage-1 sub-ADC against MDAC sampling instant, input ramped through the edge
* ----------------------------------------------------------------------------
* aperture.sp  stage-1 comparator and MDAC sampling skew
* ----------------------------------------------------------------------------
.param vdd   = 1.8
.param per   = 100n
.param t0    = 25n
.param ibias = 10u
.param ramp  = 100n
.param powerup = 0

* ramp: 25 mV/ns for 20 ns, centred 52 ns after each bench clock rise,
* where phase 1e falls at tt; rising in cycle 15 and every second cycle on
.param slope  = 25e6
.param span   = 20n
.param centre = 52n
.param first  = 15

.include $ROOT/cells/stage_full.spice
.include $ROOT/cells/stage_half.spice
.include $ROOT/cells/flash.spice

* ------------------------------------------------------------------ sources
.include $ROOT/benches/sources.inc

* ------------------------------------------------------------------ input
* A level that the search below sets, plus the ramp. The ramp sits at 0
* until cycle 15, then rises through one sampling edge and falls through
* the next, 500 mV each way. It starts 10 ns before the edge, so that a
* sampling network with a time constant of a few ns reaches its steady lag.
VOP   inp_l   0       0.85
VON   inn_l   0       0.85
VAP   inp_s   inp_l   pulse(0  {slope*span/2} {t0+first*per+centre-span/2} {span} {span} {per-span} {2*per})
VAN   inn_s   inn_l   pulse(0 {-slope*span/2} {t0+first*per+centre-span/2} {span} {span} {per-span} {2*per})
RINP  inp_s   inp     50
RINN  inn_s   inn     50

* ------------------------------------------------------------------ clock, ladder and bias
XCLK  vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb clkd clock_generator
XREF  0 vrefp vrefn vcm v105 v095 v085 v075 v065 reference_ladder
XBIAS vdd 0 ibias vbn vbnc vbp vbpc vcmb vcmx bias

* ------------------------------------------------------------------ stage 1 and its load
XS1   vdd 0 inp inn o1p o1n vrefp vrefn vcm vcmx v095 v075 h1 l1
+     p1 p1b p1e p1eb p2 p2b vbn vbnc vbp vbpc vcmb stage_full
XS2   vdd 0 o1p o1n o2p o2n vrefp vrefn vcm vcmx v095 v075 h2 l2
+     p2 p2b p2e p2eb p1 p1b vbn vbnc vbp vbpc vcmb stage_half
XFL   vdd 0 o2p o2n vcmx vcm v105 v085 v065 f1 f2 f3
+     p1 p1b p1e p1eb p2 p2b flash

* ------------------------------------------------------------------ other sub-ADCs on the strobes
* The comparators of stages 3 to 6 load the strobe lines and the ladder as
* in the converter, so the strobe edges keep their real slope.
XC3H  vdd 0 o2p o2n v095 v075 p1eb q3h q3hb comparator
XC3L  vdd 0 o2p o2n v075 v095 p1eb q3l q3lb comparator
XC4H  vdd 0 o2p o2n v095 v075 p2eb q4h q4hb comparator
XC4L  vdd 0 o2p o2n v075 v095 p2eb q4l q4lb comparator
XC5H  vdd 0 o2p o2n v095 v075 p1eb q5h q5hb comparator
XC5L  vdd 0 o2p o2n v075 v095 p1eb q5l q5lb comparator
XC6H  vdd 0 o2p o2n v095 v075 p2eb q6h q6hb comparator
XC6L  vdd 0 o2p o2n v075 v095 p2eb q6l q6lb comparator

* decode and buffer loads of those comparators, estimate
CQ3H  q3h  0 10f
CQ3HB q3hb 0 10f
CQ3L  q3l  0 10f
CQ3LB q3lb 0 10f
CQ4H  q4h  0 10f
CQ4HB q4hb 0 10f
CQ4L  q4l  0 10f
CQ4LB q4lb 0 10f
CQ5H  q5h  0 10f
CQ5HB q5hb 0 10f
CQ5L  q5l  0 10f
CQ5LB q5lb 0 10f
CQ6H  q6h  0 10f
CQ6HB q6hb 0 10f
CQ6L  q6l  0 10f
CQ6LB q6lb 0 10f

* ------------------------------------------------------------------ wire loads
* as in the top level: clock and reference lines across seven stages
CWP1   p1    0 60f
CWP1B  p1b   0 60f
CWP1E  p1e   0 60f
CWP1EB p1eb  0 60f
CWP2   p2    0 60f
CWP2B  p2b   0 60f
CWP2E  p2e   0 60f
CWP2EB p2eb  0 60f
CWRP   vrefp 0 40f
CWRN   vrefn 0 40f
CWCM   vcm   0 40f
CWT95  v095  0 30f
CWT75  v075  0 30f
CWCX   vcmx  0 30f

.control
set noaskquit
set wr_singlescale
set wr_vecnames
* twelve digits, so that steps of less than 10 fs near a clock edge keep
* distinct times in the table
set numdgt=12
save v(vdd) v(inp_s) v(inn_s) v(o1p) v(o1n) v(h1) v(l1) v(p1e) v(p2e)

* ------------------------------------------------------------------ search plan
* Searches 0 to 5, in order: static trip points of H and L (cycles 3 to 14, in
* turn), then the level at which the ramp's decision flips for H rising,
* H falling, L rising and L falling (cycles 15 to 38, in turn). Each has six
* decisions. The static windows are 50 mV either side of +-Vref/4, and each
* ramp window is 40 mV (1.6 ns of ramp) either side of the level at which
* the ramp crosses the static trip point at the fall of phase 1e.
let per      = 100n
let t0       = 25n
let centre   = 52n
let slope    = 25e6
let middle   = 0.25
let low      = vector(6)
let high     = vector(6)
let low[0]   = 0.15
let high[0]  = 0.25
let low[1]   = -0.25
let high[1]  = -0.15
let pending  = -1

* ------------------------------------------------------------------ search
* The run stops in the middle of each phase 2, once stage 1 has decided,
* reads the decision and sets the next level, so the search is one transient.
let k = 2
let stopat = t0 + k*per + 75n
stop when time > $&stopat
tran 0.5n 3940n

repeat 37
  let n = length(time)
  let half = v(vdd)[n-1]/2

  * fall of phase 1e in cycle 2, against the ramp centre, to the last
  * time step before it
  if k eq 2
    let before = (time gt t0 + 2*per + 40n) * (time lt t0 + 2*per + 65n) * (v(p1e) gt half)
    let lag = vecmax(time*before) - (t0 + 2*per + centre)
  end

  * decision on the level set at the last stop, H for groups 0, 2 and 3
  if pending ge 0
    let split = (low[pending] + high[pending])/2
    if (pending eq 0) or (pending eq 2) or (pending eq 3)
      let decided = v(h1)[n-1] gt half
    else
      let decided = v(l1)[n-1] gt half
    end
    if decided
      let high[pending] = split
    else
      let low[pending] = split
    end
  end

  * ramp windows from the static trip points
  if k eq 14
    let trip = (low[0] + high[0])/2
    let low[2]  = trip - middle - slope*lag - 0.04
    let low[3]  = trip - middle + slope*lag - 0.04
    let trip = (low[1] + high[1])/2
    let low[4]  = trip - middle - slope*lag - 0.04
    let low[5]  = trip - middle + slope*lag - 0.04
    let high[2] = low[2] + 0.08
    let high[3] = low[3] + 0.08
    let high[4] = low[4] + 0.08
    let high[5] = low[5] + 0.08
  end

  * next level
  let cycle = k + 1
  if cycle lt 15
    let pending = (cycle - 3) % 2
  else
    let pending = 2 + ((cycle - 15) % 4)
  end
  let level = (low[pending] + high[pending])/2
  alter vop dc = 0.85 + level/2
  alter von dc = 0.85 - level/2

  let k = k + 1
  let stopat = t0 + k*per + 75n
  delete all
  stop when time > $&stopat
  resume
end

wrdata aperture.txt v(vdd) v(inp_s) v(inn_s) v(o1p) v(o1n) v(h1) v(l1) v(p1e) v(p2e)
.endc
.end
