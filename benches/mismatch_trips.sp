mismatch_trips: short in-place trip-point search for mismatch samples, all 15 comparators on the ladder
* ----------------------------------------------------------------------------
* mismatch_trips.sp  short in-place trip-point search for mismatch runs
* ----------------------------------------------------------------------------
.param vdd   = 1.8
.param per   = 100n
.param t0    = 25n
.param ibias = 10u
.param ramp  = 100n
.param powerup = 0

.include $ROOT/cells/stage_full.spice
.include $ROOT/cells/stage_half.spice
.include $ROOT/cells/flash.spice

* ------------------------------------------------------------------ sources
.include $ROOT/benches/sources.inc

* ------------------------------------------------------------------ inputs
* One differential source for each block under test, set by the search
* below. The lead-in levels sit between thresholds.
V1P   in1p_s  0       0.85
V1N   in1n_s  0       0.85
V2P   in2p_s  0       0.85
V2N   in2n_s  0       0.85
V3P   in3p_s  0       0.95
V3N   in3n_s  0       0.75
R1P   in1p_s  in1p    50
R1N   in1n_s  in1n    50
R2P   in2p_s  in2p    50
R2N   in2n_s  in2n    50
R3P   in3p_s  in3p    50
R3N   in3n_s  in3n    50

* ------------------------------------------------------------------ clock, ladder and bias
XCLK  vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb clkd clock_generator
XREF  0 vrefp vrefn vcm v105 v095 v085 v075 v065 reference_ladder
XBIAS vdd 0 ibias vbn vbnc vbp vbpc vcmb vcmx bias

* ------------------------------------------------------------------ blocks under test
* stage 1, a half stage on the even phases, and the flash
XS1   vdd 0 in1p in1n o1p o1n vrefp vrefn vcm vcmx v095 v075 h1 l1
+     p1 p1b p1e p1eb p2 p2b vbn vbnc vbp vbpc vcmb stage_full
XS2   vdd 0 in2p in2n o2p o2n vrefp vrefn vcm vcmx v095 v075 h2 l2
+     p2 p2b p2e p2eb p1 p1b vbn vbnc vbp vbpc vcmb stage_half
XFL   vdd 0 in3p in3n vcmx vcm v105 v085 v065 f1 f2 f3
+     p1 p1b p1e p1eb p2 p2b flash

* ------------------------------------------------------------------ other sub-ADCs on the ladder
* The comparators of stages 3 to 6 stand in for those stages. Each samples
* the residue that its stage would see on its own phase, so the taps take
* the kickback of the whole converter.
XC3H  vdd 0 o2p o2n v095 v075 p1eb q3h q3hb comparator
XC3L  vdd 0 o2p o2n v075 v095 p1eb q3l q3lb comparator
XC4H  vdd 0 o1p o1n v095 v075 p2eb q4h q4hb comparator
XC4L  vdd 0 o1p o1n v075 v095 p2eb q4l q4lb comparator
XC5H  vdd 0 o2p o2n v095 v075 p1eb q5h q5hb comparator
XC5L  vdd 0 o2p o2n v075 v095 p1eb q5l q5lb comparator
XC6H  vdd 0 o1p o1n v095 v075 p2eb q6h q6hb comparator
XC6L  vdd 0 o1p o1n v075 v095 p2eb q6l q6lb comparator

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
save v(vdd) v(in1p) v(in1n) v(in2p) v(in2n) v(in3p) v(in3n) v(p1e) v(p2e)
+ v(h1) v(l1) v(h2) v(l2) v(f1) v(f2) v(f3)

* ------------------------------------------------------------------ search plan
* Comparators, in order: stage 1 H and L, half stage H and L, flash at
* -Vref/2, 0 and +Vref/2. Every search starts 40 mV either side of the
* ideal threshold and halves its window once a decision. In 12 cycles the
* stage comparators get six decisions (a 1.25 mV bracket) and the flash
* comparators four (a 5 mV bracket), which is enough beside an offset sigma
* near 6.5 mV and keeps a sample near half the cost of the full search.
let per      = 100n
let t0       = 25n
let leadin   = 2
let ideal    = vector(7)
let ideal[0] = 0.2
let ideal[1] = -0.2
let ideal[2] = 0.2
let ideal[3] = -0.2
let ideal[4] = -0.4
let ideal[5] = 0
let ideal[6] = 0.4
let low      = ideal - 0.04
let high     = ideal + 0.04
let latest   = vector(7)

* stage 1 and the half stage alternate H and L, the flash takes its three
* comparators in turn, so each block tests one comparator a cycle
let pending    = vector(3)
let pending[0] = -1
let pending[1] = -1
let pending[2] = -1

* ------------------------------------------------------------------ search
* The run stops in the middle of each phase 2, after stage 1 and the flash
* have decided and before the half stage samples. There the decisions are
* read and the next inputs are set, so the whole search is one transient.
let k = leadin - 1
let stopat = t0 + k*per + 75n
stop when time > $&stopat
tran 0.5n 1430n

repeat 13
  let n = length(time)
  let latest[0] = v(h1)[n-1]
  let latest[1] = v(l1)[n-1]
  let latest[2] = v(h2)[n-1]
  let latest[3] = v(l2)[n-1]
  let latest[4] = v(f1)[n-1]
  let latest[5] = v(f2)[n-1]
  let latest[6] = v(f3)[n-1]
  let half = v(vdd)[n-1]/2

  * decisions on the inputs set at the last stop
  let b = 0
  repeat 3
    let c = pending[b]
    if c ge 0
      let middle = (low[c] + high[c])/2
      if latest[c] gt half
        let high[c] = middle
      else
        let low[c] = middle
      end
    end
    let b = b + 1
  end

  * next comparator of each block and its input
  let pending[0] = k % 2
  let pending[1] = 2 + (k % 2)
  let pending[2] = 4 + (k % 3)
  let v1 = (low[pending[0]] + high[pending[0]])/2
  let v2 = (low[pending[1]] + high[pending[1]])/2
  let v3 = (low[pending[2]] + high[pending[2]])/2
  alter v1p dc = 0.85 + v1/2
  alter v1n dc = 0.85 - v1/2
  alter v2p dc = 0.85 + v2/2
  alter v2n dc = 0.85 - v2/2
  alter v3p dc = 0.85 + v3/2
  alter v3n dc = 0.85 - v3/2

  let k = k + 1
  let stopat = t0 + k*per + 75n
  delete all
  stop when time > $&stopat
  resume
end

wrdata mismatch_trips.txt v(vdd) v(in1p) v(in1n) v(in2p) v(in2n) v(in3p) v(in3n) v(p1e) v(p2e)
+ v(h1) v(l1) v(h2) v(l2) v(f1) v(f2) v(f3)
.endc
.end
