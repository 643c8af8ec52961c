* ----------------------------------------------------------------------------
* mdac_half_network.spice  half-stage MDAC capacitors, switches and DAC decode
* ----------------------------------------------------------------------------
* The summing nodes (XP, XN) and the OTA outputs (OUTP, OUTN) are ports, so
* the loop benches can break the loop between the OTA and this network.

.subckt mdac_half_network VDD VSS INP INN XP XN OUTP OUTN VREFP VREFN VCM VCMX H HB L LB
+ S SB SE SEB A AB

* capacitor array, top plate (c0) on the summing node
* one 100 fF MIM unit each for Cs and Cf: stage 2 needs only half the stage-1 accuracy
XCSP XP BSP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFP XP BFP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCSN XN BSN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFN XN BFN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* input switches, closed in S
* driven by the previous OTA, so the 1.5 kOhm class is enough and loads that OTA less
XSIP1 INP BSP S SB VDD VSS mdac_half_tg_small
XSIP2 INP BFP S SB VDD VSS mdac_half_tg_small
XSIN1 INN BSN S SB VDD VSS mdac_half_tg_small
XSIN2 INN BFN S SB VDD VSS mdac_half_tg_small

* summing-node reset, opened first by SE (bottom-plate sampling)
XSXP XP VCMX SE SEB VDD VSS mdac_half_tg_top
XSXN XN VCMX SE SEB VDD VSS mdac_half_tg_top

* flip switches, closed in A
XSFP BFP OUTP A AB VDD VSS mdac_half_tg_small
XSFN BFN OUTN A AB VDD VSS mdac_half_tg_small

* output reset to VCM whenever A is low, through both non-overlap gaps
XSOP OUTP VCM AB A VDD VSS mdac_half_tg_reset
XSON OUTN VCM AB A VDD VSS mdac_half_tg_reset

* DAC: D = +1 when H, 0 when L and not H, -1 when neither
XDEC VDD VSS A H HB L LB SELP SELPB SELZ SELZB SELN SELNB mdac_half_decode
XDPP BSP VREFP SELP SELPB VDD VSS mdac_half_tg_small
XDZP BSP VCM   SELZ SELZB VDD VSS mdac_half_tg_small
XDNP BSP VREFN SELN SELNB VDD VSS mdac_half_tg_small
XDPN BSN VREFN SELP SELPB VDD VSS mdac_half_tg_small
XDZN BSN VCM   SELZ SELZB VDD VSS mdac_half_tg_small
XDNN BSN VREFP SELN SELNB VDD VSS mdac_half_tg_small

* estimated wire loads
CWXP XP VSS 4f
CWXN XN VSS 4f
CWBSP BSP VSS 6f
CWBSN BSN VSS 6f
CWBFP BFP VSS 6f
CWBFN BFN VSS 6f
CWOP OUTP VSS 15f
CWON OUTN VSS 15f
.ends mdac_half_network


* ------------------------------------------------------------------ switches
* 1.24 kOhm worst over 0.45 to 1.25 V at ss_cold, below the 1.5 kOhm class
.subckt mdac_half_tg_small A B G GB VDD VSS
XN A G B VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP A GB B VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends mdac_half_tg_small

* at VCMX, as stage 1's summing-node switch, scaled with the capacitors
.subckt mdac_half_tg_top A B G GB VDD VSS
XN A G B VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP A GB B VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends mdac_half_tg_top

* half of the stage-1 reset; at tt it carries up to 128 uA in the gap between
* S and A and keeps the outputs within 0.1 V differential and 45 mV common
* mode of VCM (residue deck, schematic)
.subckt mdac_half_tg_reset A B G GB VDD VSS
XN A G B VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP A GB B VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends mdac_half_tg_reset

* ------------------------------------------------------------------ DAC decode
* Each select is the amplify phase ANDed with the held decision, so the
* DAC switches stay open through the non-overlap gap while the latch resolves.
* H wins over a missing L, so no offset can close two references at once.
.subckt mdac_half_decode VDD VSS A H HB L LB SELP SELPB SELZ SELZB SELN SELNB
XGP VDD VSS A H SELPB mdac_half_nand2
XIP VDD VSS SELPB SELP mdac_half_inv
XGZ VDD VSS A L HB SELZB mdac_half_nand3
XIZ VDD VSS SELZB SELZ mdac_half_inv
XGN VDD VSS A LB HB SELNB mdac_half_nand3
XIN VDD VSS SELNB SELN mdac_half_inv
.ends mdac_half_decode

.subckt mdac_half_inv VDD VSS A Y
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends mdac_half_inv

.subckt mdac_half_nand2 VDD VSS A B Y
XNA Y A M VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB M B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends mdac_half_nand2

.subckt mdac_half_nand3 VDD VSS A B C Y
XNA Y A M1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XNB M1 B M2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XNC M2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends mdac_half_nand3
