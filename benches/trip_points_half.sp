trip_points_half: half-stage and flash comparator trip points in place
* ----------------------------------------------------------------------------
* trip_points_half.sp  in-place trip points behind a half stage
* ----------------------------------------------------------------------------
.param vdd   = 1.8
.param per   = 100n
.param t0    = 25n
.param ibias = 10u
.param ramp  = 100n
.param powerup = 0

.include $ROOT/cells/stage_half.spice
.include $ROOT/cells/flash.spice

* ------------------------------------------------------------------ sources
.include $ROOT/benches/sources.inc

* ------------------------------------------------------------------ inputs
* The search below sets both sources once a cycle. The comparators under
* test see them through a half stage each: stage 3's through stage 2, the
* flash's through stage 6.
V2P   in2p_s  0       0.85
V2N   in2n_s  0       0.85
V6P   in6p_s  0       0.85
V6N   in6n_s  0       0.85
R2P   in2p_s  in2p    50
R2N   in2n_s  in2n    50
R6P   in6p_s  in6p    50
R6N   in6n_s  in6n    50

* stand-in input of the comparators of stages 1 and 5
VSP   vsp     0       0.90
VSN   vsn     0       0.80

* ------------------------------------------------------------------ clock, ladder and bias
XCLK  vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb clkd clock_generator
XREF  0 vrefp vrefn vcm v105 v095 v085 v075 v065 reference_ladder
XBIAS vdd 0 ibias vbn vbnc vbp vbpc vcmb vcmx bias

* ------------------------------------------------------------------ stages under test
* stage 2 driving stage 3, stage 6 driving the flash
XS2   vdd 0 in2p in2n o2p o2n vrefp vrefn vcm vcmx v095 v075 h2 l2
+     p2 p2b p2e p2eb p1 p1b vbn vbnc vbp vbpc vcmb stage_half
XS3   vdd 0 o2p o2n o3p o3n vrefp vrefn vcm vcmx v095 v075 h3 l3
+     p1 p1b p1e p1eb p2 p2b vbn vbnc vbp vbpc vcmb stage_half
XS6   vdd 0 in6p in6n o6p o6n vrefp vrefn vcm vcmx v095 v075 h6 l6
+     p2 p2b p2e p2eb p1 p1b vbn vbnc vbp vbpc vcmb stage_half
XFL   vdd 0 o6p o6n vcmx vcm v105 v085 v065 f1 f2 f3
+     p1 p1b p1e p1eb p2 p2b flash

* ------------------------------------------------------------------ stage 4 as the load of stage 3
* its comparators in place, its sampling network as one Cs + Cf per side
XC4H  vdd 0 o3p o3n v095 v075 p2eb q4h q4hb comparator
XC4L  vdd 0 o3p o3n v075 v095 p2eb q4l q4lb comparator
XL4P  o3p 0 sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XL4N  o3n 0 sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8

* ------------------------------------------------------------------ other comparators on the ladder
* stages 1 and 5 on a fixed input, so the taps take the kickback of all 15
* comparators
XC1H  vdd 0 vsp vsn v095 v075 p1eb q1h q1hb comparator
XC1L  vdd 0 vsp vsn v075 v095 p1eb q1l q1lb comparator
XC5H  vdd 0 vsp vsn v095 v075 p1eb q5h q5hb comparator
XC5L  vdd 0 vsp vsn v075 v095 p1eb q5l q5lb comparator

* decode and buffer loads of those comparators, estimate
CQ1H  q1h  0 10f
CQ1HB q1hb 0 10f
CQ1L  q1l  0 10f
CQ1LB q1lb 0 10f
CQ4H  q4h  0 10f
CQ4HB q4hb 0 10f
CQ4L  q4l  0 10f
CQ4LB q4lb 0 10f
CQ5H  q5h  0 10f
CQ5HB q5hb 0 10f
CQ5L  q5l  0 10f
CQ5LB q5lb 0 10f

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
save v(vdd) v(o2p) v(o2n) v(o6p) v(o6n) v(p1e) v(p2e) v(h3) v(l3) v(f1) v(f2) v(f3)

* ------------------------------------------------------------------ search plan
* Comparators, in order: stage 3 H and L, flash at -Vref/2, 0 and +Vref/2.
* Each search starts 150 mV either side of the ideal threshold at the
* comparator's own input and halves its window with each decision, nine
* decisions a comparator (a bracket of 0.6 mV). A source is set to the
* level that puts the middle of the window at that input through its half
* stage: twice the input, less D Vref, with stage 6 at D = -1, 0 and +1 for
* the three flash comparators. Every decision is read one cycle after its
* input was set.
let per      = 100n
let t0       = 25n
let leadin   = 3
let ideal    = vector(5)
let ideal[0] = 0.2
let ideal[1] = -0.2
let ideal[2] = -0.4
let ideal[3] = 0
let ideal[4] = 0.4
* vector(n) counts 0 to n-1, so every entry is set here
let dac      = vector(5)
let dac[0]   = 0
let dac[1]   = 0
let dac[2]   = -0.8
let dac[3]   = 0
let dac[4]   = 0.8
let low      = ideal - 0.15
let high     = ideal + 0.15
let latest   = vector(5)
let pending  = vector(2)
let pending[0] = -1
let pending[1] = -1

* ------------------------------------------------------------------ search
* The run stops in the middle of each phase 2, while both half stages
* track their sources. There the decisions on the inputs set at the last
* stop are read and the next inputs are set, so the whole search is one
* transient.
let k = leadin - 1
let stopat = t0 + k*per + 75n
stop when time > $&stopat
tran 0.5n 3400n

repeat 28
  let n = length(time)
  let latest[0] = v(h3)[n-1]
  let latest[1] = v(l3)[n-1]
  let latest[2] = v(f1)[n-1]
  let latest[3] = v(f2)[n-1]
  let latest[4] = v(f3)[n-1]
  let half = v(vdd)[n-1]/2

  * decisions on the inputs set at the last stop
  let b = 0
  repeat 2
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

  * next comparator of each chain and its input, 18 tests of stage 3 and
  * 27 of the flash
  let j = k - leadin + 1
  let pending[0] = -1
  if j lt 18
    let pending[0] = j % 2
    let c = pending[0]
    let vin = (low[c] + high[c])/2/2
    alter v2p dc = 0.85 + vin/2
    alter v2n dc = 0.85 - vin/2
  end
  let pending[1] = 2 + (j % 3)
  let c = pending[1]
  let vin = ((low[c] + high[c])/2 + dac[c])/2
  alter v6p dc = 0.85 + vin/2
  alter v6n dc = 0.85 - vin/2

  let k = k + 1
  let stopat = t0 + k*per + 75n
  delete all
  stop when time > $&stopat
  resume
end

wrdata trip_points_half.txt v(vdd) v(o2p) v(o2n) v(o6p) v(o6n) v(p1e) v(p2e) v(h3) v(l3) v(f1) v(f2) v(f3)
.endc
.end
