comparator offset at the +Vref/4 threshold
* ----------------------------------------------------------------------------
* comparator_offset.sp  comparator trip point, decision time and energy
* ----------------------------------------------------------------------------

.param vdd     = 1.8
.param per     = 100n
.param t0      = 49.9n
.param ramp    = 100n
.param powerup = 0

* no bias block here, so no bias current
.param ibias   = 0

* ------------------------------------------------------------------ sources
* bench clock as the strobe: first rise at 50 ns (preset decision), second
* at 150 ns (decision under test)
.include $ROOT/benches/sources.inc

XLADDER 0 vrefp vrefn vcm v105 v095 v085 v075 v065 reference_ladder

* ------------------------------------------------------------------ input
* VINP/VINN carry the differential input under test, and VPREP/VPREN add a
* preset for the first cycle only, so that the SR latch starts in the
* opposite state and the decision under test always toggles Q or QB.
VINP   inp_a   0       0.95
VINN   inn_a   0       0.75
VPREP  inp_b   inp_a   pwl(0 -0.15 100n -0.15 101n 0)
VPREN  inn_b   inn_a   pwl(0  0.15 100n  0.15 101n 0)
RINP   inp_b   inp     150
RINN   inn_b   inn     150

* ------------------------------------------------------------------ device under test
XDUT   vdd 0 inp inn v095 v075 clk q qb comparator

* DAC decode load
CLQ    q       0       10f
CLQB   qb      0       10f

.control
save v(q) v(qb) v(clk) v(vdd) i(vdd)
op
let vsupply = v(vdd)
setplot const
let vsupply = op1.vsupply
destroy all

* ------------------------------------------------------------------ trip point
* 13 halvings of a 200 mV window around the nominal threshold
let low  = 0.1
let high = 0.3
repeat 13
  let mid = (low + high)/2
  alter vinp dc = 0.85 + mid/2
  alter vinn dc = 0.85 - mid/2
  tran 20p 190n
  let qdiff = v(q)[length(v(q))-1] - v(qb)[length(v(qb))-1]
  set decided = "$&qdiff"
  setplot const
  destroy all
  if $decided gt 0
    let high = mid
  else
    let low = mid
  end
end
let trip = (low + high)/2
let offset = 1000*(trip - 0.2)
echo offset_mv = $&offset

* ------------------------------------------------------------------ decision at 1 mV overdrive
* Q rises from a low preset, then QB from a high preset. Each measure runs
* only once the latch is seen to toggle, so none of them can fail.
let slowest = 0
let energy  = 0
let toggled = 0
foreach side 1 -1
  let vdiff  = trip + $side*0.001
  let preset = -0.15*$side
  alter vinp dc = 0.85 + vdiff/2
  alter vinn dc = 0.85 - vdiff/2
  alter @vprep[pwl] = [ 0 $&preset 100n $&preset 101n 0 ]
  alter @vpren[pwl] = [ 0 -$&preset 100n -$&preset 101n 0 ]
  if $side gt 0
    set rising = q
  else
    set rising = qb
  end
  tran 20p 250n
  meas tran before find v($rising) at=149n
  meas tran after  find v($rising) at=190n
  let flipped = (before lt vsupply/2) and (after gt vsupply/2)
  set ok = "$&flipped"
  if $ok
    meas tran tdecision trig v(clk) val=$&vsupply/2 td=149n rise=1 targ v($rising) val=$&vsupply/2 td=149n rise=1
    meas tran charge integ i(vdd) from=149n to=249n
    set tdec = "$&tdecision"
    set qcycle = "$&charge"
  end
  setplot const
  destroy all
  if $ok
    let toggled = toggled + 1
    if $tdec gt slowest
      let slowest = $tdec
    end
    let energy  = energy - vsupply*$qcycle/2
  end
end

if toggled eq 2
  let decision = 1e9*slowest
  let energy   = 1e12*energy
  echo decision_ns = $&decision
  echo energy_pj = $&energy
else
  echo decision at 1 mV overdrive did not toggle the latch
end
.endc

.end
