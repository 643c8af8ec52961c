* ----------------------------------------------------------------------------
* ota_half.spice  gain-boosted folded-cascode OTA for stages 2 to 6
* ----------------------------------------------------------------------------
* The stage-1 OTA at 12 units in place of 16, with boosters at half the
* stage-1 current (one PMOS unit for each PMOS booster, half a unit for each
* NMOS booster), since the drawn stage 1 doubled its own. Stage 2
* drives a stage of its own size with half the feedback capacitance of stage
* 1, so it keeps 0.75 of the stage-1 current for the same settling. At IBIAS =
* 10 uA the tail carries 120 uA, each cascode branch 60 uA and each top source
* 120 uA. The boosters, level shifters and level replicas add 55 uA (295 uA
* from VDD).
* CMC drives half of each bottom sink, so a rising output common mode raises
* CMC and pulls the outputs down.

.subckt ota_half VDD VSS INP INN OUTP OUTN CMC VBN VBNC VBP VBPC

* input pair and tail
XM1  FOLDN  INP    TAIL   VSS sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.5 m=12 mult=12 ad=0.5075 as=0.5075 pd=4.08  ps=4.08   ; gm/ID 16, 2.72 uA/um at L=0.5 (tt), fT 2.9 GHz, 60 uA
XM2  FOLDP  INN    TAIL   VSS sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.5 m=12 mult=12 ad=0.5075 as=0.5075 pd=4.08  ps=4.08   ; as XM1
XM0  TAIL   VBN    VSS    VSS sky130_fd_pr__nfet_01v8     w=6.5  l=1   m=12 mult=12 ad=1.885  as=1.885  pd=13.58 ps=13.58  ; 12 NMOS units, gm/ID 14, 1.54 uA/um at L=1 (tt)

* top sources and PMOS cascodes
XM3  FOLDP  VBP    VDD    VDD sky130_fd_pr__pfet_01v8     w=16   l=1   m=12 mult=12 ad=4.64   as=4.64   pd=32.58 ps=32.58  ; 12 PMOS units, gm/ID 12, 0.63 uA/um at L=1 (tt), wide for VSD 0.25 V
XM4  FOLDN  VBP    VDD    VDD sky130_fd_pr__pfet_01v8     w=16   l=1   m=12 mult=12 ad=4.64   as=4.64   pd=32.58 ps=32.58  ; as XM3
XM5  OUTP   PGATEP FOLDP  VDD sky130_fd_pr__pfet_01v8     w=4    l=0.25 m=6  mult=6  ad=1.16   as=1.16   pd=8.58  ps=8.58   ; short, so its gate adds only 32 fF to the booster output (Cgg at tt)
XM6  OUTN   PGATEN FOLDN  VDD sky130_fd_pr__pfet_01v8     w=4    l=0.25 m=6  mult=6  ad=1.16   as=1.16   pd=8.58  ps=8.58   ; as XM5

* NMOS cascodes and bottom sinks
XM7  OUTP   NGATEP SINKP  VSS sky130_fd_pr__nfet_01v8     w=2    l=0.25 m=6  mult=6  ad=0.58   as=0.58   pd=4.58  ps=4.58   ; short for a light booster output, as XM5
XM8  OUTN   NGATEN SINKN  VSS sky130_fd_pr__nfet_01v8     w=2    l=0.25 m=6  mult=6  ad=0.58   as=0.58   pd=4.58  ps=4.58   ; as XM7
XM9  SINKP  VBN    VSS    VSS sky130_fd_pr__nfet_01v8     w=6.5  l=1   m=3  mult=3  ad=1.885  as=1.885  pd=13.58 ps=13.58  ; 3 NMOS units, 30 uA, gm/gds 110 at L=1 (tt)
XM10 SINKP  CMC    VSS    VSS sky130_fd_pr__nfet_01v8     w=2    l=0.5 m=3  mult=3  ad=0.58   as=0.58   pd=4.58  ps=4.58   ; 3 CMC units, gm/ID 12 at L=0.5 (tt), short for a light CMC node
XM11 SINKN  VBN    VSS    VSS sky130_fd_pr__nfet_01v8     w=6.5  l=1   m=3  mult=3  ad=1.885  as=1.885  pd=13.58 ps=13.58  ; as XM9
XM12 SINKN  CMC    VSS    VSS sky130_fd_pr__nfet_01v8     w=2    l=0.5 m=3  mult=3  ad=0.58   as=0.58   pd=4.58  ps=4.58   ; as XM10

* fold and sink levels
* Each replica's far end is pulled by two units against one, so the
* replica's own source and cascode set the current and the level.
XR1  REFP   VBP    VDD    VDD sky130_fd_pr__pfet_01v8     w=8    l=1                ad=2.32   as=2.32   pd=16.58 ps=16.58  ; half PMOS unit, 5 uA, gm/ID 12, 0.63 uA/um at L=1 (tt)
XR2  MIDP   VBPC   REFP   VDD sky130_fd_pr__pfet_01v8     w=4    l=0.5              ad=1.16   as=1.16   pd=8.58  ps=8.58   ; half cascode unit: REFP is the fold level of a top source under a VBPC cascode
XR3  MIDP   VBN    VSS    VSS sky130_fd_pr__nfet_01v8     w=3.25 l=1   m=2  mult=2  ad=0.9425 as=0.9425 pd=7.08  ps=7.08   ; two half NMOS units, in triode
XR4  MIDN   VBP    VDD    VDD sky130_fd_pr__pfet_01v8     w=8    l=1   m=2  mult=2  ad=2.32   as=2.32   pd=16.58 ps=16.58  ; two half PMOS units, in triode
XR5  MIDN   VBNC   REFN   VSS sky130_fd_pr__nfet_01v8     w=2    l=0.5              ad=0.58   as=0.58   pd=4.58  ps=4.58   ; half cascode unit: REFN is the sink level under a VBNC cascode
XR6  REFN   VBN    VSS    VSS sky130_fd_pr__nfet_01v8     w=3.25 l=1                ad=0.9425 as=0.9425 pd=7.08  ps=7.08   ; half NMOS unit, 5 uA

* level shifters
* The fold nodes sit too close to VDD for a PMOS pair, so the PMOS boosters
* compare copies shifted down by matched followers.
XS1  VDD    FOLDP  SHIFTP VSS sky130_fd_pr__nfet_01v8     w=2    l=0.5              ad=0.58   as=0.58   pd=4.58  ps=4.58   ; gm/ID 16, 2.33 uA/um at L=0.5 (tt), 5 uA
XS2  SHIFTP VBN    VSS    VSS sky130_fd_pr__nfet_01v8     w=3.25 l=1                ad=0.9425 as=0.9425 pd=7.08  ps=7.08   ; half NMOS unit
XS3  VDD    FOLDN  SHIFTN VSS sky130_fd_pr__nfet_01v8     w=2    l=0.5              ad=0.58   as=0.58   pd=4.58  ps=4.58   ; as XS1
XS4  SHIFTN VBN    VSS    VSS sky130_fd_pr__nfet_01v8     w=3.25 l=1                ad=0.9425 as=0.9425 pd=7.08  ps=7.08   ; as XS2
XS5  VDD    REFP   SHIFTR VSS sky130_fd_pr__nfet_01v8     w=2    l=0.5              ad=0.58   as=0.58   pd=4.58  ps=4.58   ; as XS1
XS6  SHIFTR VBN    VSS    VSS sky130_fd_pr__nfet_01v8     w=3.25 l=1                ad=0.9425 as=0.9425 pd=7.08  ps=7.08   ; as XS2

* PMOS cascode boosters
* Each booster is compensated by its own output node, the cascode gates. It
* crosses over at 159 to 335 MHz with at least 52 degrees, 1.76 to 2.10 times
* the 83 to 118 MHz closed-loop bandwidth of the stage and flash loads, and
* below the fold pole, about 1 GHz at tt as read from the main loop's excess
* phase (booster bench at the four corners, on the schematic).
XB1  TAILP1 VBP    VDD    VDD sky130_fd_pr__pfet_01v8     w=16   l=1                ad=4.64   as=4.64   pd=32.58 ps=32.58  ; PMOS unit, 10 uA
XB2  DIODP1 SHIFTR TAILP1 VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5              ad=1.16   as=1.16   pd=8.58  ps=8.58   ; gm/ID 14, gm 70 uS (tt), gain about 13 with XB4, half the old gate on the shifter
XB3  PGATEP SHIFTP TAILP1 VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5              ad=1.16   as=1.16   pd=8.58  ps=8.58   ; as XB2
XB4  DIODP1 DIODP1 VSS    VSS sky130_fd_pr__nfet_01v8     w=2    l=0.5              ad=0.58   as=0.58   pd=4.58  ps=4.58   ; same W/L for a low PGATE at ss_cold, a quarter of the gate for a mirror pole near 1 GHz
XB5  PGATEP DIODP1 VSS    VSS sky130_fd_pr__nfet_01v8     w=2    l=0.5              ad=0.58   as=0.58   pd=4.58  ps=4.58   ; as XB4
XB6  TAILP2 VBP    VDD    VDD sky130_fd_pr__pfet_01v8     w=16   l=1                ad=4.64   as=4.64   pd=32.58 ps=32.58  ; as XB1
XB7  DIODP2 SHIFTR TAILP2 VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5              ad=1.16   as=1.16   pd=8.58  ps=8.58   ; as XB2
XB8  PGATEN SHIFTN TAILP2 VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5              ad=1.16   as=1.16   pd=8.58  ps=8.58   ; as XB2
XB9  DIODP2 DIODP2 VSS    VSS sky130_fd_pr__nfet_01v8     w=2    l=0.5              ad=0.58   as=0.58   pd=4.58  ps=4.58   ; as XB4
XB10 PGATEN DIODP2 VSS    VSS sky130_fd_pr__nfet_01v8     w=2    l=0.5              ad=0.58   as=0.58   pd=4.58  ps=4.58   ; as XB4

* shifter feedforward
* The follower's pole at SHIFTP (about 1.2 GHz) cost 12 degrees of booster
* margin. A capacitor four times the booster's input gate across each
* follower passes the fold node at the follower's own gain of 0.85, so that
* pole and its zero cancel.
XF1  SHIFTP FOLDP  sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XF2  SHIFTN FOLDN  sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* NMOS cascode boosters
XB11 TAILN1 VBP    VDD    VDD sky130_fd_pr__pfet_01v8     w=8    l=1                ad=2.32   as=2.32   pd=16.58 ps=16.58  ; half PMOS unit, 5 uA
XB12 DIODN1 REFN   TAILN1 VDD sky130_fd_pr__pfet_01v8     w=8    l=0.5              ad=2.32   as=2.32   pd=16.58 ps=16.58  ; gm/ID 16, 0.35 uA/um at L=0.5 (tt), gm/gds 103, standard VT to shift up to the cascode gate
XB13 NGATEP SINKP  TAILN1 VDD sky130_fd_pr__pfet_01v8     w=8    l=0.5              ad=2.32   as=2.32   pd=16.58 ps=16.58  ; as XB12
XB14 DIODN1 DIODN1 VSS    VSS sky130_fd_pr__nfet_01v8     w=0.5  l=0.5              ad=0.145  as=0.145  pd=1.58  ps=1.58   ; gm/ID 12 (tt), a quarter of the first gate
XB15 NGATEP DIODN1 VSS    VSS sky130_fd_pr__nfet_01v8     w=0.5  l=0.5              ad=0.145  as=0.145  pd=1.58  ps=1.58   ; as XB14
XB16 TAILN2 VBP    VDD    VDD sky130_fd_pr__pfet_01v8     w=8    l=1                ad=2.32   as=2.32   pd=16.58 ps=16.58  ; as XB11
XB17 DIODN2 REFN   TAILN2 VDD sky130_fd_pr__pfet_01v8     w=8    l=0.5              ad=2.32   as=2.32   pd=16.58 ps=16.58  ; as XB12
XB18 NGATEN SINKN  TAILN2 VDD sky130_fd_pr__pfet_01v8     w=8    l=0.5              ad=2.32   as=2.32   pd=16.58 ps=16.58  ; as XB12
XB19 DIODN2 DIODN2 VSS    VSS sky130_fd_pr__nfet_01v8     w=0.5  l=0.5              ad=0.145  as=0.145  pd=1.58  ps=1.58   ; as XB14
XB20 NGATEN DIODN2 VSS    VSS sky130_fd_pr__nfet_01v8     w=0.5  l=0.5              ad=0.145  as=0.145  pd=1.58  ps=1.58   ; as XB14

* estimated wire loads
CW1  FOLDP  VSS 5f
CW2  FOLDN  VSS 5f
CW3  OUTP   VSS 8f
CW4  OUTN   VSS 8f
CW5  TAIL   VSS 3f
CW6  CMC    VSS 3f
CW7  PGATEP VSS 4f
CW8  PGATEN VSS 4f
CW9  NGATEP VSS 3f
CW10 NGATEN VSS 3f
CW11 SHIFTP VSS 2f
CW12 SHIFTN VSS 2f
CW13 SHIFTR VSS 2f
.ends ota_half
