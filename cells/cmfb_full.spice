* ----------------------------------------------------------------------------
* cmfb_full.spice  stage-1 switched-capacitor common-mode feedback
* ----------------------------------------------------------------------------
* The sense capacitors are preset to VCM - VCMB in S, while the MDAC's output
* reset holds the OTA outputs at VCM (it is closed whenever A is low), so
* every amplify phase starts from CMC = VCMB and no charge is carried from
* one cycle to the next. A and AB are not needed by the preset and are left
* unconnected.

.subckt cmfb_full VDD VSS OUTP OUTN CMC VCM VCMB S SB A AB

* sense capacitors
XC1 OUTP CMC sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85               ; 50 fF, with 60 fF of CMC gate gives 0.6 of the output CM
XC2 OUTN CMC sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85               ; as XC1

* preset switch
XM1 CMC S  VCMB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; VCMB is near 0.77 V, where the NMOS half carries the preset
XM2 CMC SB VCMB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; twice XM1, to cancel part of its charge injection
.ends cmfb_full
