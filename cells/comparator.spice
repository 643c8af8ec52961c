* ----------------------------------------------------------------------------
* comparator.spice  StrongARM comparator with SR latch
* ----------------------------------------------------------------------------

.subckt comparator VDD VSS INP INN REFP REFN CLK Q QB

* tail
XM0  TAIL CLK  VSS  VSS  sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58     ; strobe switch, wide for a 0.55 ns decision at 1 mV overdrive (comparator_offset, tt)

* signal and threshold pairs on one tail
XM1  XA   INP  TAIL VSS  sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58      ; L 0.5 for matching, 6.5 mV offset sigma (tt); gm/ID 8 at 13.4 uA/um early in evaluation
XM2  XB   INN  TAIL VSS  sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58      ; as XM1
XM3  XA   REFN TAIL VSS  sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58      ; equal to the signal pair, so the trip point is REFP - REFN by symmetry
XM4  XB   REFP TAIL VSS  sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58      ; as XM3

* kick cancellation
* At the strobe the tail falls from about 0.5 V to ground and each input
* device draws its channel charge from its gate. The threshold pairs sit on
* 10 pF ladder taps, but the signal pair sits on an OTA output far slower
* than the decision, whose common mode fell 44 mV and whose difference
* shrank 10 % (flash behind stage 6, ss_cold), so F3 tripped 129 mV high.
* Each signal gate also carries a device with its source and drain on the
* strobe, which gives up a channel charge of the same overdrive as the
* strobe rises and pushes the gate back up.
XM29 CLK  INP  CLK  VSS  sky130_fd_pr__nfet_01v8 w=3.8 l=0.5 ad=1.10 as=1.10 pd=8.18 ps=8.18     ; 0.63 of XM1's area, about the charge of a saturated input device early in evaluation; centres the in-place errors over the corners (flash within -14 to +12 mV)
XM30 CLK  INN  CLK  VSS  sky130_fd_pr__nfet_01v8 w=3.8 l=0.5 ad=1.10 as=1.10 pd=8.18 ps=8.18     ; as XM29; none on the threshold inputs, where they kick the taps ahead of the pairs and widened stage 1's thresholds by 3.8 mV

* regenerative latch
XM5  OA   OB   XA   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; minimum L for regeneration speed, fT 21 GHz at gm/ID 16 (tt)
XM6  OB   OA   XB   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; as XM5
XM7  OA   OB   VDD  VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; equal to XM5, so the latch offset stays below the pair's
XM8  OB   OA   VDD  VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; as XM7

* precharge
XM9  OA   CLK  VDD  VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; precharge within the 48 ns reset phase, small to load OA little
XM10 OB   CLK  VDD  VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; as XM9
XM11 XA   CLK  VDD  VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; as XM9, clears XA so no charge of the last decision remains
XM12 XB   CLK  VDD  VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; as XM11

* output buffers, minimum first stage to load OA and OB lightly
* Two inverters sit between the latch nodes and the SR latch. A NAND input
* on OA or OB loads it by a gate capacitance that follows the held state,
* which showed as a 7 mV hysteresis; an inverter input is loaded the same
* way in either state.
XM13 SA1  OA   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM14 SA1  OA   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM15 SB1  OB   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM16 SB1  OB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM17 SA   SA1  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM18 SA   SA1  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM19 SB   SB1  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM20 SB   SB1  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NAND SR latch, minimum devices driving the DAC decode and one buffer
XM21 Q    SA   VDD  VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM22 Q    QB   VDD  VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM23 Q    SA   NQ   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM24 NQ   QB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM25 QB   SB   VDD  VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM26 QB   Q    VDD  VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM27 QB   SB   NQB  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM28 NQB  Q    VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
CW1  TAIL VSS 2f
CW2  XA   VSS 2f
CW3  XB   VSS 2f
CW4  OA   VSS 3f
CW5  OB   VSS 3f
CW6  SA   VSS 1f
CW7  SB   VSS 1f
CW8  Q    VSS 3f
CW9  QB   VSS 3f

.ends comparator
