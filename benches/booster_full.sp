booster_full  stage-1 gain-boost loops broken at the cascode gates
* ----------------------------------------------------------------------------
* booster_full.sp  stage-1 booster and main loop gains by Tian's method
* ----------------------------------------------------------------------------
.param vdd     = 1.8
.param per     = 100n
.param t0      = 25n
.param ibias   = 10u
.param ramp    = 100n
.param powerup = 0

.include $ROOT/cells/stage_half.spice

* ------------------------------------------------------------------ sources
.include $ROOT/benches/sources.inc

VHI   hi      0       {vdd}
VLO   lo      0       0

XREF  0 vrefp vrefn vcm v105 v095 v085 v075 v065 reference_ladder
XBIAS vdd 0 ibias vbn vbnc vbp vbpc vcmb vcmx bias

* ------------------------------------------------------------------ loop
* The MDAC's own OTA, CMFB and network cells, joined as in the MDAC but for
* the break between the OTA outputs (y) and the network (out). The network
* is held in its amplify phase at D = 0, with its inputs at VCM.
XOTA_full  vdd 0 xn_full xp_full yp_full yn_full cmc_full vbn vbnc vbp vbpc ota_full
XCMFB_full vdd 0 outp_full outn_full cmc_full vcm vcmb lo hi hi lo cmfb_full
XNET_full  vdd 0 vcm vcm xp_full xn_full outp_full outn_full vrefp vrefn vcm vcmx
+ lo hi hi lo lo hi lo hi hi lo mdac_full_network
CRP_full   outp_full 0 10f
CRN_full   outn_full 0 10f

* Tian's injection between the OTA outputs and the network
VTP_full outp_full yp_full   dc 0 ac 0
VTN_full outn_full yn_full   dc 0 ac 0
ITP_full 0         outp_full dc 0 ac 0
ITN_full 0         outn_full dc 0 ac 0

* stage 2 sampling
XNEXT_full vdd 0 outp_full outn_full nextp_full nextn_full vrefp vrefn vcm vcmx v095 v075
+ nexth_full nextl_full hi lo hi lo lo hi vbn vbnc vbp vbpc vcmb stage_half

* DC levels, open far below the dominant pole
* Each summing node sits halfway between its output and a bench level, and a
* search sets CMC so that the outputs sit at VCM.
RFP_full  outp_full xp_full   1g
RFN_full  outn_full xn_full   1g
RGP_full  xp_full   vgp_full  1g
RGN_full  xn_full   vgn_full  1g
VGP_full  vgp_full  0         1.0
VGN_full  vgn_full  0         1.0
RCMC_full cmc_full  vcmc_full 1g
VCMC_full vcmc_full 0         0.75

.control
set noaskquit
set wr_singlescale
set wr_vecnames
save v(vcm) v(vcmx) v(outp_full) v(outn_full) v(yp_full) v(yn_full) i(vtp_full) i(vtn_full)
option noopiter

set loops = ( full )
set boosters = ( pgatep pgaten ngatep ngaten )
set points = ( balanced positive negative )
set swings = ( 0 0.8 -0.8 )

* both sides of every booster probe
foreach loop $loops
  foreach booster $boosters
    save v(xota_{$loop}.{$booster}) v(xota_{$loop}.{$booster}_gate) i(v.xota_{$loop}.vbooster_{$booster})
  end
end

set k = 1
repeat 3
  set point = $points[$k]
  set swing = $swings[$k]

  * OUTP - OUTN at the swing: each summing node at VCMX needs this bench level
  op
  foreach loop $loops
    let level = 2*v(vcmx) - v(vcm) - $swing/2
    alter vgp_{$loop} dc = $&level
    let level = 2*v(vcmx) - v(vcm) + $swing/2
    alter vgn_{$loop} dc = $&level
  end

  * output common mode to VCM by bisection on CMC
  foreach loop $loops
    set low = 0.3
    set high = 1.3
    repeat 32
      let middle = ($low + $high)/2
      set middle = "$&middle"
      alter vcmc_{$loop} dc = $middle
      op
      let above = (v(outp_{$loop}) + v(outn_{$loop}))/2 gt v(vcm)
      if above
        set low = $middle
      else
        set high = $middle
      end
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
