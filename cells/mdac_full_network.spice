* ----------------------------------------------------------------------------
* mdac_full_network.spice  stage-1 MDAC capacitors, switches and DAC decode
* ----------------------------------------------------------------------------
* The summing nodes (XP, XN) and the OTA outputs (OUTP, OUTN) are ports, so
* the loop benches can break the loop between the OTA and this network.

.subckt mdac_full_network VDD VSS INP INN XP XN OUTP OUTN VREFP VREFN VCM VCMX H HB L LB
+ S SB SE SEB A AB

* capacitor array, top plate (c0) on the summing node
* 2 x 100 fF MIM units each for Cs and Cf: ratio sigma near 0.07 % from the kit's MIM matching
XCSP1 XP BSP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCSP2 XP BSP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFP1 XP BFP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFP2 XP BFP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCSN1 XN BSN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCSN2 XN BSN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFN1 XN BFN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFN2 XN BFN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* input switches, closed in S
* Sized from the tracking bandwidth: 300 Ohm on a 200 fF capacitor lags a
* full-scale 5 MHz input by a quarter LSB. lvt 24/56 gives 270 Ohm worst
* (0.95 V, ss_cold, 1.7 V), and at tt its channel charge nearly cancels at
* mid-scale (-5 fC) and is antisymmetric at the ends (-27 and +29 fC), so
* the floating bottom plates see a quarter of the 48/120 gate's charge and
* almost no common-mode step when S opens.
XSIP1 INP BSP S SB VDD VSS mdac_full_tg_input
XSIP2 INP BFP S SB VDD VSS mdac_full_tg_input
XSIN1 INN BSN S SB VDD VSS mdac_full_tg_input
XSIN2 INN BFN S SB VDD VSS mdac_full_tg_input

* summing-node reset, opened first by SE (bottom-plate sampling)
XSXP XP VCMX SE SEB VDD VSS mdac_full_tg_top
XSXN XN VCMX SE SEB VDD VSS mdac_full_tg_top

* flip switches, closed in A
XSFP BFP OUTP A AB VDD VSS mdac_full_tg_small
XSFN BFN OUTN A AB VDD VSS mdac_full_tg_small

* output reset to VCM whenever A is low
* The reset holds the outputs through both non-overlap gaps, so the OTA is
* never open-loop while the input switches kick the floating bottom plates.
XSOP OUTP VCM AB A VDD VSS mdac_full_tg_reset
XSON OUTN VCM AB A VDD VSS mdac_full_tg_reset

* DAC: D = +1 when H, 0 when L and not H, -1 when neither
XDEC VDD VSS A H HB L LB SELP SELPB SELZ SELZB SELN SELNB mdac_full_decode
XDPP BSP VREFP SELP SELPB VDD VSS mdac_full_tg_small
XDZP BSP VCM   SELZ SELZB VDD VSS mdac_full_tg_small
XDNP BSP VREFN SELN SELNB VDD VSS mdac_full_tg_small
XDPN BSN VREFN SELP SELPB VDD VSS mdac_full_tg_small
XDZN BSN VCM   SELZ SELZB VDD VSS mdac_full_tg_small
XDNN BSN VREFP SELN SELNB VDD VSS mdac_full_tg_small
.ends mdac_full_network


* ------------------------------------------------------------------ switches
.subckt mdac_full_tg_input A B G GB VDD VSS
XN A G B VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XP A GB B VDD sky130_fd_pr__pfet_01v8_lvt w=56 l=0.35 ad=16.24 as=16.24 pd=112.58 ps=112.58
.ends mdac_full_tg_input

* 1.24 kOhm worst over 0.45 to 1.25 V at ss_cold, below the 1.5 kOhm class
.subckt mdac_full_tg_small A B G GB VDD VSS
XN A G B VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP A GB B VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends mdac_full_tg_small

* The summing node sits at VCMX, near 0.94 V (tt) and 1.01 V (ss_cold), where
* the first 2/2 standard gate reached 6.4 and 58 kOhm and made the MDAC sample
* 3 to 8 ns before the comparators. Low-threshold 12/24 leaves 0.3 to 0.6 ns.
* A 24/48 gate met the skew but tripled the residue error at tt.
.subckt mdac_full_tg_top A B G GB VDD VSS
XN A G B VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XP A GB B VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
.ends mdac_full_tg_top

* Holds the outputs in the gap between S and A, where the summing nodes
* float: at tt it carries up to 166 uA there and keeps the outputs within
* 0.1 V differential and 23 mV common mode of VCM (residue deck, schematic).
* The 2/4 gate let them swing 0.4 V.
.subckt mdac_full_tg_reset A B G GB VDD VSS
XN A G B VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XP A GB B VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
.ends mdac_full_tg_reset

* ------------------------------------------------------------------ DAC decode
* Each select is the amplify phase ANDed with the held decision, so the
* DAC switches stay open through the non-overlap gap while the latch resolves.
* H wins over a missing L, so no offset can close two references at once.
.subckt mdac_full_decode VDD VSS A H HB L LB SELP SELPB SELZ SELZB SELN SELNB
XGP VDD VSS A H SELPB mdac_full_nand2
XIP VDD VSS SELPB SELP mdac_full_inv
XGZ VDD VSS A L HB SELZB mdac_full_nand3
XIZ VDD VSS SELZB SELZ mdac_full_inv
XGN VDD VSS A LB HB SELNB mdac_full_nand3
XIN VDD VSS SELNB SELN mdac_full_inv
.ends mdac_full_decode

.subckt mdac_full_inv VDD VSS A Y
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends mdac_full_inv

.subckt mdac_full_nand2 VDD VSS A B Y
XNA Y A M VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB M B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends mdac_full_nand2

.subckt mdac_full_nand3 VDD VSS A B C Y
XNA Y A M1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XNB M1 B M2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XNC M2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends mdac_full_nand3
