* ----------------------------------------------------------------------------
* bias.spice  OTA bias voltages and input common mode
* ----------------------------------------------------------------------------
* Unit devices carry 10 uA at IBIAS = 10 uA and have the finger width of the
* OTA devices that they bias. The VBP and VBN diodes are eight units each
* because they drive about 20 pF of top-source and sink gates in seven OTAs,
* and one unit slewed that load for 800 ns after a supply ramp. The cascode
* and VCMX branches are four times their first size for the same reason.

.subckt bias VDD VSS IBIAS VBN VBNC VBP VBPC VCMB VCMX

* master diode
XMB0  IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6.5 l=1 ad=1.885 as=1.885 pd=13.58 ps=13.58        ; NMOS unit, 1.54 uA/um, gm/ID 14 at L=1 (tt)

* PMOS bias: wide-swing diode stack and weak diode
XMB1  VBP  IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6.5 l=1 m=8 mult=8 ad=1.885 as=1.885 pd=13.58 ps=13.58   ; 8 NMOS units, 80 uA
XMB2  VBP  VBPC  NP1 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=8 mult=8 ad=2.32 as=2.32 pd=16.58 ps=16.58     ; 8 cascode units, 1.25 uA/um, gm/ID 12 at L=0.5 (tt)
XMB3  NP1  VBP   VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 m=8 mult=8 ad=4.64 as=4.64 pd=32.58 ps=32.58      ; 8 PMOS units, 0.63 uA/um, gm/ID 12 at L=1 (tt)
XMB4  VBPC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=3.25 l=1 m=4 mult=4 ad=0.9425 as=0.9425 pd=7.08 ps=7.08  ; 20 uA
XMB5  VBPC VBPC  VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=1 m=4 mult=4 ad=0.1595 as=0.1595 pd=1.68 ps=1.68  ; weak diode, about 0.25 V across the top sources (tt)

* NMOS bias: wide-swing diode stack and weak diode
XMB6  NN1  VBP  VDD  VDD sky130_fd_pr__pfet_01v8 w=16 l=1 m=8 mult=8 ad=4.64 as=4.64 pd=32.58 ps=32.58      ; 8 PMOS units, 80 uA
XMB7  VBN  VBPC NN1  VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=8 mult=8 ad=2.32 as=2.32 pd=16.58 ps=16.58     ; 8 PMOS cascode units
XMB8  VBN  VBNC NN2  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58       ; 8 NMOS cascode units, 2.5 uA/um, gm/ID 16 at L=0.5 (tt)
XMB9  NN2  VBN  VSS  VSS sky130_fd_pr__nfet_01v8 w=6.5 l=1 m=8 mult=8 ad=1.885 as=1.885 pd=13.58 ps=13.58   ; 8 NMOS units, drain at the OTA sink level
XMB10 NN3  VBP  VDD  VDD sky130_fd_pr__pfet_01v8 w=8 l=1 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58       ; 20 uA
XMB11 VBNC VBPC NN3  VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58       ; 20 uA
XMB12 VBNC VBNC VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak diode, about 0.25 V across the sinks (tt)

* CMC level: replica of the CMC sink
XMB13 NC1  VBP  VDD  VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58            ; PMOS unit
XMB14 VCMB VBPC NC1  VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58           ; PMOS cascode unit
XMB15 VCMB VBNC NC2  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58             ; NMOS cascode unit
XMB16 NC2  VCMB VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58             ; CMC unit, 5.0 uA/um, gm/ID 12 at L=0.5 (tt)

* input common mode: replica of the input device over the sink level
* A follower matched to the NMOS cascode unit holds the replica's source at
* the OTA sink level. A resistor there gave a drop of IBIAS times R, which
* doubled at 20 MS/s and followed the resistor corner. The sink takes 10 uA
* more than the replica delivers, so the follower always conducts.
XMB17 NX1  VBP  VDD  VDD sky130_fd_pr__pfet_01v8 w=8 l=1 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58       ; 20 uA
XMB18 VCMX VBPC NX1  VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58       ; 20 uA
XMB19 VCMX VCMX NX2  VSS sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.5 m=4 mult=4 ad=0.5075 as=0.5075 pd=4.08 ps=4.08  ; 4 input fingers at the input density, 2.86 uA/um (tt)
XMB20 VDD  VBNC NX2  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58             ; NMOS cascode unit at its density, 10 uA, source at the sink level
XMB21 NX2  VBN  VSS  VSS sky130_fd_pr__nfet_01v8 w=6.5 l=1 m=3 mult=3 ad=1.885 as=1.885 pd=13.58 ps=13.58   ; 3 NMOS units, 30 uA

* estimated wire loads
CW1 VBN  VSS 20f
CW2 VBNC VSS 20f
CW3 VBP  VSS 20f
CW4 VBPC VSS 20f
CW5 VCMB VSS 10f
CW6 VCMX VSS 10f
CW7 NX2  VSS 5f
.ends bias
