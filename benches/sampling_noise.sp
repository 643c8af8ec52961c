sampling_noise: noise held on the stage-1 and half-stage capacitors at the end of sampling
* ----------------------------------------------------------------------------
* sampling_noise.sp  sampled noise of both MDAC networks, .noise
* ----------------------------------------------------------------------------
.param vdd     = 1.8
.param per     = 100n
.param t0      = 25n
.param ibias   = 10u
.param ramp    = 100n
.param powerup = 0

.include $ROOT/benches/sources.inc

* ------------------------------------------------------------------ controls
VHI   hi      0       {vdd}
VLO   lo      0       0

* ------------------------------------------------------------------ references and bias
XREF  0 vrefp vrefn vcm v105 v095 v085 v075 v065 reference_ladder
XBIAS vdd 0 ibias vbn vbnc vbp vbpc vcmb vcmx bias

* ------------------------------------------------------------------ networks in the sampling phase
* S and SE closed, A open, input at mid-scale through the source resistance.
* The OTAs are left out: with SE closed their inputs only add gate
* capacitance to the top plates, which lowers the noise held.
RIFP  vcm     inp_full  50
RIFN  vcm     inn_full  50
XNET_full vdd 0 inp_full inn_full xp_full xn_full outp_full outn_full vrefp vrefn vcm vcmx
+ lo hi hi lo hi lo hi lo lo hi mdac_full_network
CLFP  outp_full 0 0.5p
CLFN  outn_full 0 0.5p

RIHP  vcm     inp_half  50
RIHN  vcm     inn_half  50
XNET_half vdd 0 inp_half inn_half xp_half xn_half outp_half outn_half vrefp vrefn vcm vcmx
+ lo hi hi lo hi lo hi lo lo hi mdac_half_network
CLHP  outp_half 0 0.5p
CLHN  outn_half 0 0.5p

* ------------------------------------------------------------------ probes
* The charge held on Cs and Cf of both sides, over Cs + Cf, is the noise
* referred to the stage input (Cs = Cf): a noiseless bench probe.
BPFULL pfull 0 v = (v(xnet_full.bsp) + v(xnet_full.bfp) - v(xnet_full.bsn) - v(xnet_full.bfn))/2
+ - v(xp_full) + v(xn_full)
BPHALF phalf 0 v = (v(xnet_half.bsp) + v(xnet_half.bfp) - v(xnet_half.bsn) - v(xnet_half.bfn))/2
+ - v(xp_half) + v(xn_half)

* reference for the noise analysis, which needs an input with an AC value
VNZ   nz      0       dc 0 ac 1
RNZ   nz      0       1k

* ------------------------------------------------------------------ poly resistor check
* The kit's high-resistance poly on a 1 pF bench capacitor must hold
* sqrt(kT/C) of noise, whatever its value.
VRT   rt_s    0       0.9
XRT   rt_s    rt      0 sky130_fd_pr__res_high_po w=1.41 l=13
CRT   rt      0       1p

.control
set noaskquit
* KLU has no noise analysis
option sparse
op

foreach net full half
  noise v(p{$net}) vnz dec 20 1meg 100g
  let held = onoise_total*1e6
  echo "sampled_noise_{$net}_uv = $&held"
end

noise v(rt) vnz dec 20 1 100g
let held = onoise_total*1e6
echo "poly_noise_uv = $&held"
.endc
.end
