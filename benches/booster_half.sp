booster_half  half-stage gain-boost loops broken at the cascode gates
* ----------------------------------------------------------------------------
* booster_half.sp  half-stage booster and main loop gains by Tian's method
* ----------------------------------------------------------------------------
.param vdd     = 1.8
.param per     = 100n
.param t0      = 25n
.param ibias   = 10u
.param ramp    = 100n
.param powerup = 0

.include $ROOT/cells/stage_half.spice
.include $ROOT/cells/flash.spice

* ------------------------------------------------------------------ sources
.include $ROOT/benches/sources.inc

VHI   hi      0       {vdd}
VLO   lo      0       0

XREF  0 vrefp vrefn vcm v105 v095 v085 v075 v065 reference_ladder

* ------------------------------------------------------------------ loop with a stage_half load
XBIAS_stage vdd 0 ibias vbn_stage vbnc_stage vbp_stage vbpc_stage vcmb_stage vcmx_stage bias

* The MDAC's own OTA, CMFB and network cells, joined as in the MDAC but for
* the break between the OTA outputs (y) and the network (out). The network
* is held in its amplify phase at D = 0, with its inputs at VCM.
XOTA_stage  vdd 0 xn_stage xp_stage yp_stage yn_stage cmc_stage vbn_stage vbnc_stage vbp_stage vbpc_stage ota_half
XCMFB_stage vdd 0 outp_stage outn_stage cmc_stage vcm vcmb_stage lo hi hi lo cmfb_half
XNET_stage  vdd 0 vcm vcm xp_stage xn_stage outp_stage outn_stage vrefp vrefn vcm vcmx_stage
+ lo hi hi lo lo hi lo hi hi lo mdac_half_network
CRP_stage   outp_stage 0 10f
CRN_stage   outn_stage 0 10f

* Tian's injection
VTP_stage outp_stage yp_stage   dc 0 ac 0
VTN_stage outn_stage yn_stage   dc 0 ac 0
ITP_stage 0          outp_stage dc 0 ac 0
ITN_stage 0          outn_stage dc 0 ac 0

* next stage sampling
XNEXT_stage vdd 0 outp_stage outn_stage nextp_stage nextn_stage vrefp vrefn vcm vcmx_stage v095 v075
+ nexth_stage nextl_stage hi lo hi lo lo hi vbn_stage vbnc_stage vbp_stage vbpc_stage vcmb_stage stage_half

* DC levels, open far below the dominant pole
RFP_stage  outp_stage xp_stage   1g
RFN_stage  outn_stage xn_stage   1g
RGP_stage  xp_stage   vgp_stage  1g
RGN_stage  xn_stage   vgn_stage  1g
VGP_stage  vgp_stage  0          1.0
VGN_stage  vgn_stage  0          1.0
RCMC_stage cmc_stage  vcmc_stage 1g
VCMC_stage vcmc_stage 0          0.75

* ------------------------------------------------------------------ loop with the flash load
* a bias block and bias current of its own, so neither loop's signal
* reaches the other
IB_flash    vdd ibias_flash {ibias}
RIB_flash   vdd ibias_flash 10meg
XBIAS_flash vdd 0 ibias_flash vbn_flash vbnc_flash vbp_flash vbpc_flash vcmb_flash vcmx_flash bias

XOTA_flash  vdd 0 xn_flash xp_flash yp_flash yn_flash cmc_flash vbn_flash vbnc_flash vbp_flash vbpc_flash ota_half
XCMFB_flash vdd 0 outp_flash outn_flash cmc_flash vcm vcmb_flash lo hi hi lo cmfb_half
XNET_flash  vdd 0 vcm vcm xp_flash xn_flash outp_flash outn_flash vrefp vrefn vcm vcmx_flash
+ lo hi hi lo lo hi lo hi hi lo mdac_half_network
CRP_flash   outp_flash 0 10f
CRN_flash   outn_flash 0 10f

* Tian's injection
VTP_flash outp_flash yp_flash   dc 0 ac 0
VTN_flash outn_flash yn_flash   dc 0 ac 0
ITP_flash 0          outp_flash dc 0 ac 0
ITN_flash 0          outn_flash dc 0 ac 0

* flash sampling, with its dummy half-stage network
XNEXT_flash vdd 0 outp_flash outn_flash vcmx_flash vcm v105 v085 v065 f1 f2 f3
+ hi lo hi lo lo hi flash

* DC levels, open far below the dominant pole
RFP_flash  outp_flash xp_flash   1g
RFN_flash  outn_flash xn_flash   1g
RGP_flash  xp_flash   vgp_flash  1g
RGN_flash  xn_flash   vgn_flash  1g
VGP_flash  vgp_flash  0          1.0
VGN_flash  vgn_flash  0          1.0
RCMC_flash cmc_flash  vcmc_flash 1g
VCMC_flash vcmc_flash 0          0.75

.control
set noaskquit
set wr_singlescale
set wr_vecnames
save v(vcm) v(vcmx_stage) v(outp_stage) v(outn_stage) v(yp_stage) v(yn_stage) i(vtp_stage) i(vtn_stage)
save v(vcmx_flash) v(outp_flash) v(outn_flash) v(yp_flash) v(yn_flash) i(vtp_flash) i(vtn_flash)
option noopiter

set loops = ( stage flash )
set boosters = ( pgatep pgaten ngatep ngaten )
set first = $loops[1]
set second = $loops[2]
set points = ( balanced positive negative )
set swings = ( 0 0.8 -0.8 )
set count = 3

* both sides of every booster probe
foreach loop $loops
  foreach booster $boosters
    save v(xota_{$loop}.{$booster}) v(xota_{$loop}.{$booster}_gate) i(v.xota_{$loop}.vbooster_{$booster})
  end
end

* bench level that puts a summing node at VCMX with its output at VCM
op
let base = 2*v(vcmx_{$first}) - v(vcm)
set base1 = "$&base"
let base = 2*v(vcmx_{$second}) - v(vcm)
set base2 = "$&base"

set k = 1
repeat $count
  set point = $points[$k]
  set swing = $swings[$k]
  let level = $base1 - $swing/2
  alter vgp_{$first} dc = $&level
  let level = $base1 + $swing/2
  alter vgn_{$first} dc = $&level
  let level = $base2 - $swing/2
  alter vgp_{$second} dc = $&level
  let level = $base2 + $swing/2
  alter vgn_{$second} dc = $&level

  * output common modes to VCM by bisection on CMC, both loops in each step
  set low1 = 0.3
  set high1 = 1.3
  set low2 = 0.3
  set high2 = 1.3
  repeat 32
    let middle = ($low1 + $high1)/2
    set middle1 = "$&middle"
    alter vcmc_{$first} dc = $middle1
    let middle = ($low2 + $high2)/2
    set middle2 = "$&middle"
    alter vcmc_{$second} dc = $middle2
    op
    let above = (v(outp_{$first}) + v(outn_{$first}))/2 gt v(vcm)
    if above
      set low1 = $middle1
    else
      set high1 = $middle1
    end
    let above = (v(outp_{$second}) + v(outn_{$second}))/2 gt v(vcm)
    if above
      set low2 = $middle2
    else
      set high2 = $middle2
    end
  end

  * a point whose outputs missed their levels voids the run
  foreach loop $loops
    let common = (v(outp_{$loop}) + v(outn_{$loop}))/2 - v(vcm)
    let difference = v(outp_{$loop}) - v(outn_{$loop}) - $swing
    echo "$loop $point: output common mode off by $&common V, differential off by $&difference V"
    let missed = abs(common) gt 5e-3 or abs(difference) gt 5e-3
    if missed
      echo "error: $loop $point: the outputs did not reach their operating point"
    end
  end

  foreach loop $loops
    * main loop, voltage injection
    alter vtp_{$loop} acmag = 1
    alter vtn_{$loop} acmag = 1
    alter @vtn_{$loop}[acphase] = 180
    ac dec 40 10 10g
    set voltage = $curplot
    let vxd = v(outp_{$loop}) - v(outn_{$loop})
    let vyd = v(yp_{$loop}) - v(yn_{$loop})
    alter vtp_{$loop} acmag = 0
    alter vtn_{$loop} acmag = 0

    * main loop, current injection, 2 A differential
    alter itp_{$loop} acmag = 1
    alter itn_{$loop} acmag = 1
    alter @itn_{$loop}[acphase] = 180
    ac dec 40 10 10g
    let iyd = i(vtp_{$loop}) - i(vtn_{$loop})
    let tv = -{$voltage}.vyd/{$voltage}.vxd
    let ti = iyd/(2 - iyd)
    let tv_re = real(tv)
    let tv_im = imag(tv)
    let ti_re = real(ti)
    let ti_im = imag(ti)
    wrdata {$loop}_{$point}.txt tv_re tv_im ti_re ti_im
    alter itp_{$loop} acmag = 0
    alter itn_{$loop} acmag = 0

    foreach booster $boosters
      * booster, voltage injection
      alter @v.xota_{$loop}.vbooster_{$booster}[acmag] = 1
      ac dec 40 10 10g
      set voltage = $curplot
      let tv = -v(xota_{$loop}.{$booster})/v(xota_{$loop}.{$booster}_gate)
      alter @v.xota_{$loop}.vbooster_{$booster}[acmag] = 0

      * booster, current injection
      alter @i.xota_{$loop}.ibooster_{$booster}[acmag] = 1
      ac dec 40 10 10g
      let iy = i(v.xota_{$loop}.vbooster_{$booster})
      let ti = iy/(1 - iy)
      let tv_re = real({$voltage}.tv)
      let tv_im = imag({$voltage}.tv)
      let ti_re = real(ti)
      let ti_im = imag(ti)
      wrdata {$loop}_{$point}_{$booster}.txt tv_re tv_im ti_re ti_im
      alter @i.xota_{$loop}.ibooster_{$booster}[acmag] = 0
    end
  end

  let next = $k + 1
  set k = "$&next"
end
.endc
.end
