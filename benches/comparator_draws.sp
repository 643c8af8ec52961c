comparator_draws: trip points of many comparators at +Vref/4, searched together
* ----------------------------------------------------------------------------
* comparator_draws.sp  comparator offsets of one mismatch draw
* ----------------------------------------------------------------------------
.param vdd     = 1.8
.param per     = 100n
.param t0      = 49.9n
.param ramp    = 100n
.param powerup = 0

.param ibias   = 0

* ------------------------------------------------------------------ sources
* bench clock as the strobe: first rise at 50 ns (preset decision), second
* at 150 ns (decision under test)
.include $ROOT/benches/sources.inc

XLADDER 0 vrefp vrefn vcm v105 v095 v085 v075 v065 reference_ladder

* ------------------------------------------------------------------ comparators
* The model bench repeats this block once a comparator, with _0 renamed, and
* sets count below to match. Each instance draws its own mismatch, so one
* run gives as many samples as it holds comparators. VPREP and VPREN preset
* the latch to the opposite state in the first cycle, as in the comparator
* offset bench.
VINP_0   inpa_0   0       0.95
VINN_0   inna_0   0       0.75
VPREP_0  inpb_0   inpa_0  pwl(0 -0.15 100n -0.15 101n 0)
VPREN_0  innb_0   inna_0  pwl(0  0.15 100n  0.15 101n 0)
RINP_0   inpb_0   inp_0   150
RINN_0   innb_0   inn_0   150
XC_0     vdd 0 inp_0 inn_0 v095 v075 clk q_0 qb_0 comparator
CQ_0     q_0      0       10f
CQB_0    qb_0     0       10f
* ------------------------------------------------------------------ end of block

.control
set noaskquit
let count = 1

* bisection of every trip point at once, 11 halvings of 0.1 to 0.3 V (0.1 mV)
let low  = 0*vector(count) + 0.1
let high = 0*vector(count) + 0.3
repeat 11
  let k = 0
  repeat $&count
    let mid = (low[k] + high[k])/2
    alter vinp_$&k dc = 0.85 + mid/2
    alter vinn_$&k dc = 0.85 - mid/2
    let k = k + 1
  end
  tran 0.1n 190n
  let decided = 0*vector(count)
  let k = 0
  repeat $&count
    let decided[k] = v(q_$&k)[length(v(q_$&k))-1] - v(qb_$&k)[length(v(qb_$&k))-1]
    let k = k + 1
  end

  * the decisions are read back from the run's plot by name, because the
  * bounds live in the constants plot
  set run = $curplot
  setplot const
  let decided = {$run}.decided
  destroy all
  let k = 0
  repeat $&count
    let mid = (low[k] + high[k])/2
    if decided[k] gt 0
      let high[k] = mid
    else
      let low[k] = mid
    end
    let k = k + 1
  end
end

let k = 0
repeat $&count
  let offset = 1000*((low[k] + high[k])/2 - 0.2)
  echo comparator $&k offset_mv = $&offset
  let k = k + 1
end
.endc

.end
