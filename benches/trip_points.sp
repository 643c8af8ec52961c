trip_points: stage-1 and stage-2 comparator trip points in place
* ----------------------------------------------------------------------------
* trip_points.sp  in-place trip points of stage 1 and of stage 2 behind it
* ----------------------------------------------------------------------------
.param vdd   = 1.8
.param per   = 100n
.param t0    = 25n
.param ibias = 10u
.param ramp  = 100n
.param powerup = 0

.include $ROOT/cells/stage_full.spice
.include $ROOT/cells/stage_half.spice

* ------------------------------------------------------------------ sources
.include $ROOT/benches/sources.inc

* ------------------------------------------------------------------ input
* The search below sets this source once a cycle. Stage 1's comparators see
* it through the bench's source impedance, stage 2's see stage 1's residue.
V1P   in1p_s  0       0.85
V1N   in1n_s  0       0.85
R1P   in1p_s  in1p    50
R1N   in1n_s  in1n    50

* stand-in input of the comparators of stages 5 and 6 and the flash
VSP   vsp     0       0.90
VSN   vsn     0       0.80

* ------------------------------------------------------------------ clock, ladder and bias
XCLK  vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb clkd clock_generator
XREF  0 vrefp vrefn vcm v105 v095 v085 v075 v065 reference_ladder
XBIAS vdd 0 ibias vbn vbnc vbp vbpc vcmb vcmx bias

* ------------------------------------------------------------------ stages under test
XS1   vdd 0 in1p in1n o1p o1n vrefp vrefn vcm vcmx v095 v075 h1 l1
+     p1 p1b p1e p1eb p2 p2b vbn vbnc vbp vbpc vcmb stage_full
XS2   vdd 0 o1p o1n o2p o2n vrefp vrefn vcm vcmx v095 v075 h2 l2
+     p2 p2b p2e p2eb p1 p1b vbn vbnc vbp vbpc vcmb stage_half

* ------------------------------------------------------------------ stage 3 as the load of stage 2
* its comparators in place, its sampling network as one Cs + Cf per side
XC3H  vdd 0 o2p o2n v095 v075 p1eb q3h q3hb comparator
XC3L  vdd 0 o2p o2n v075 v095 p1eb q3l q3lb comparator
XL3P  o2p 0 sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XL3N  o2n 0 sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8

* ------------------------------------------------------------------ other comparators on the ladder
* Stage 4 samples stage 3's output, which this deck does not build, so its
* comparators sit on stage 2's output on their own phase. Stages 5 and 6 and
* the flash sit on a fixed input, so the taps take the kickback of all 15
* comparators.
XC4H  vdd 0 o2p o2n v095 v075 p2eb q4h q4hb comparator
XC4L  vdd 0 o2p o2n v075 v095 p2eb q4l q4lb comparator
XC5H  vdd 0 vsp vsn v095 v075 p1eb q5h q5hb comparator
XC5L  vdd 0 vsp vsn v075 v095 p1eb q5l q5lb comparator
XC6H  vdd 0 vsp vsn v095 v075 p2eb q6h q6hb comparator
XC6L  vdd 0 vsp vsn v075 v095 p2eb q6l q6lb comparator
XCF1  vdd 0 vsp vsn v065 v105 p1eb qf1 qf1b comparator
XCF2  vdd 0 vsp vsn v085 v085 p1eb qf2 qf2b comparator
XCF3  vdd 0 vsp vsn v105 v065 p1eb qf3 qf3b comparator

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
CQF1  qf1  0 10f
CQF1B qf1b 0 10f
CQF2  qf2  0 10f
CQF2B qf2b 0 10f
CQF3  qf3  0 10f
CQF3B qf3b 0 10f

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
save v(vdd) v(in1p) v(in1n) v(o1p) v(o1n) v(p1e) v(p2e) v(h1) v(l1) v(h2) v(l2)

* ------------------------------------------------------------------ search plan
* Comparators, in order: stage 1 H and L, stage 2 H and L. Each search
* starts 150 mV either side of the ideal threshold at the comparator's own
* input and halves its window with each decision, nine decisions a
* comparator (a bracket of 0.6 mV). The source is set to the level that
* puts the middle of the window at that input: stage 2 sees twice the
* input, since stage 1 decides D = 0 there. A decision is read one cycle
* after its input was set for stage 1 and two cycles after for stage 2.
let per      = 100n
let t0       = 25n
let leadin   = 3
let ideal    = vector(4)
let ideal[0] = 0.2
let ideal[1] = -0.2
let ideal[2] = 0.2
let ideal[3] = -0.2
let gain     = vector(4)
let gain[0]  = 1
let gain[1]  = 1
let gain[2]  = 2
let gain[3]  = 2
let latency    = vector(4)
let latency[0] = 1
let latency[1] = 1
let latency[2] = 2
let latency[3] = 2
let order    = vector(4)
let order[0] = 0
let order[1] = 2
let order[2] = 1
let order[3] = 3
let low      = ideal - 0.15
let high     = ideal + 0.15
let latest   = vector(4)
* vector(n) counts 0 to n-1, so every entry is set here
let tested   = vector(4)
let tested[0] = -1
let tested[1] = -1
let tested[2] = -1
let tested[3] = -1
let tests    = 36

* ------------------------------------------------------------------ search
* The run stops in the middle of each phase 2, while stage 1 holds. There
* the decisions that are due are read and the next input is set, so the
* whole search is one transient.
let k = leadin - 1
let stopat = t0 + k*per + 75n
stop when time > $&stopat
tran 0.5n 4400n

repeat 38
  let n = length(time)
  let latest[0] = v(h1)[n-1]
  let latest[1] = v(l1)[n-1]
  let latest[2] = v(h2)[n-1]
  let latest[3] = v(l2)[n-1]
  let half = v(vdd)[n-1]/2

  * decisions that are due
  let c = 0
  repeat 4
    if tested[c] ge 0
      if k - tested[c] eq latency[c]
        let middle = (low[c] + high[c])/2
        if latest[c] gt half
          let high[c] = middle
        else
          let low[c] = middle
        end
        let tested[c] = -1
      end
    end
    let c = c + 1
  end

  * next comparator and its input
  if k - leadin + 1 lt tests
    let c = order[(k - leadin + 1) % 4]
    let vin = (low[c] + high[c])/2/gain[c]
    alter v1p dc = 0.85 + vin/2
    alter v1n dc = 0.85 - vin/2
    let tested[c] = k
  end

  let k = k + 1
  let stopat = t0 + k*per + 75n
  delete all
  stop when time > $&stopat
  resume
end

wrdata trip_points.txt v(vdd) v(in1p) v(in1n) v(o1p) v(o1n) v(p1e) v(p2e) v(h1) v(l1) v(h2) v(l2)
.endc
.end
