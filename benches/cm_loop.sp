cm_loop  common-mode loop gain of the full and the half OTA
* ----------------------------------------------------------------------------
* cm_loop.sp  common-mode loop gain by Tian's method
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

* ------------------------------------------------------------------ stage 1 loop with a stage_half load
XBIAS_full vdd 0 ibias vbn_full vbnc_full vbp_full vbpc_full vcmb_full vcmx_full bias

* The MDAC's own OTA, CMFB and network cells, joined as in the MDAC but for
* the break between the OTA outputs (y) and the network (out). The network
* is held in its amplify phase at D = 0, with its inputs at VCM.
XOTA_full  vdd 0 xn_full xp_full yp_full yn_full cmc_full vbn_full vbnc_full vbp_full vbpc_full ota_full
XCMFB_full vdd 0 outp_full outn_full cmc_full vcm vcmb_full lo hi hi lo cmfb_full
XNET_full  vdd 0 vcm vcm xp_full xn_full outp_full outn_full vrefp vrefn vcm vcmx_full
+ lo hi hi lo lo hi lo hi hi lo mdac_full_network
CRP_full   outp_full 0 10f
CRN_full   outn_full 0 10f

* Tian's injection
VTP_full outp_full yp_full   dc 0 ac 0
VTN_full outn_full yn_full   dc 0 ac 0
ITP_full 0         outp_full dc 0 ac 0
ITN_full 0         outn_full dc 0 ac 0

* next stage sampling
XNEXT_full vdd 0 outp_full outn_full nextp_full nextn_full vrefp vrefn vcm vcmx_full v095 v075
+ nexth_full nextl_full hi lo hi lo lo hi vbn_full vbnc_full vbp_full vbpc_full vcmb_full stage_half

* DC levels, open far below the dominant pole
RFP_full  outp_full xp_full   1g
RFN_full  outn_full xn_full   1g
RGP_full  xp_full   vgp_full  1g
RGN_full  xn_full   vgn_full  1g
VGP_full  vgp_full  0         1.0
VGN_full  vgn_full  0         1.0
RCMC_full cmc_full  vcmc_full 1g
VCMC_full vcmc_full 0         0.75

* ------------------------------------------------------------------ half-stage loop with a stage_half load
* a bias block and bias current of its own, so neither loop's signal
* reaches the other
IB_half    vdd ibias_half {ibias}
RIB_half   vdd ibias_half 10meg
XBIAS_half vdd 0 ibias_half vbn_half vbnc_half vbp_half vbpc_half vcmb_half vcmx_half bias

XOTA_half  vdd 0 xn_half xp_half yp_half yn_half cmc_half vbn_half vbnc_half vbp_half vbpc_half ota_half
XCMFB_half vdd 0 outp_half outn_half cmc_half vcm vcmb_half lo hi hi lo cmfb_half
XNET_half  vdd 0 vcm vcm xp_half xn_half outp_half outn_half vrefp vrefn vcm vcmx_half
+ lo hi hi lo lo hi lo hi hi lo mdac_half_network
CRP_half   outp_half 0 10f
CRN_half   outn_half 0 10f

* Tian's injection
VTP_half outp_half yp_half   dc 0 ac 0
VTN_half outn_half yn_half   dc 0 ac 0
ITP_half 0         outp_half dc 0 ac 0
ITN_half 0         outn_half dc 0 ac 0

* next stage sampling
XNEXT_half vdd 0 outp_half outn_half nextp_half nextn_half vrefp vrefn vcm vcmx_half v095 v075
+ nexth_half nextl_half hi lo hi lo lo hi vbn_half vbnc_half vbp_half vbpc_half vcmb_half stage_half

* DC levels, open far below the dominant pole
RFP_half  outp_half xp_half   1g
RFN_half  outn_half xn_half   1g
RGP_half  xp_half   vgp_half  1g
RGN_half  xn_half   vgn_half  1g
VGP_half  vgp_half  0         1.0
VGN_half  vgn_half  0         1.0
RCMC_half cmc_half  vcmc_half 1g
VCMC_half vcmc_half 0         0.75

.control
set noaskquit
set wr_singlescale
set wr_vecnames
save v(vcm) v(vcmx_full) v(outp_full) v(outn_full) v(yp_full) v(yn_full) i(vtp_full) i(vtn_full)
save v(vcmx_half) v(outp_half) v(outn_half) v(yp_half) v(yn_half) i(vtp_half) i(vtn_half)
option noopiter

set loops = ( full half )

* summing nodes at VCMX with the outputs at VCM
op
foreach loop $loops
  let level = 2*v(vcmx_{$loop}) - v(vcm)
  alter vgp_{$loop} dc = $&level
  alter vgn_{$loop} dc = $&level
end

* output common modes to VCM by bisection on CMC, both loops in each step
set low1 = 0.3
set high1 = 1.3
set low2 = 0.3
set high2 = 1.3
repeat 32
  let middle = ($low1 + $high1)/2
  set middle1 = "$&middle"
  alter vcmc_full dc = $middle1
  let middle = ($low2 + $high2)/2
  set middle2 = "$&middle"
  alter vcmc_half dc = $middle2
  op
  if (v(outp_full) + v(outn_full))/2 gt v(vcm)
    set low1 = $middle1
  else
    set high1 = $middle1
  end
  if (v(outp_half) + v(outn_half))/2 gt v(vcm)
    set low2 = $middle2
  else
    set high2 = $middle2
  end
end

* a loop whose outputs missed VCM is not written, so the figures fail
set held = 1
foreach loop $loops
  let common = (v(outp_{$loop}) + v(outn_{$loop}))/2 - v(vcm)
  echo "$loop: output common mode off by $&common V"
  let missed = abs(common) gt 5e-3
  if missed
    echo "error: $loop: the outputs did not reach VCM"
    set held = 0
  end
end

* The sweep starts at 10 kHz, a decade above the corner of the CMC bias
* resistor, below which the bench and not the CMFB holds CMC.
foreach loop $loops
  * voltage injection
  alter vtp_{$loop} acmag = 1
  alter vtn_{$loop} acmag = 1
  alter itp_{$loop} acmag = 0
  alter itn_{$loop} acmag = 0
  ac dec 40 10k 10g
  set voltage = $curplot
  let vxc = v(outp_{$loop}) + v(outn_{$loop})
  let vyc = v(yp_{$loop}) + v(yn_{$loop})

  * current injection, 2 A common mode
  alter vtp_{$loop} acmag = 0
  alter vtn_{$loop} acmag = 0
  alter itp_{$loop} acmag = 1
  alter itn_{$loop} acmag = 1
  ac dec 40 10k 10g
  let iyc = i(vtp_{$loop}) + i(vtn_{$loop})
  let tv = -{$voltage}.vyc/{$voltage}.vxc
  let ti = iyc/(2 - iyc)
  let tv_re = real(tv)
  let tv_im = imag(tv)
  let ti_re = real(ti)
  let ti_im = imag(ti)
  if $held
    wrdata {$loop}_common.txt tv_re tv_im ti_re ti_im
  end
  alter itp_{$loop} acmag = 0
  alter itn_{$loop} acmag = 0
end
.endc
.end
