* ----------------------------------------------------------------------------
* mdac_half.spice  half-scaled MDAC for stages 2 to 6
* ----------------------------------------------------------------------------

.subckt mdac_half VDD VSS INP INN OUTP OUTN VREFP VREFN VCM VCMX H HB L LB
+ S SB SE SEB A AB VBN VBNC VBP VBPC VCMB

* XP holds the charge of INP and feeds back to OUTP, so it drives the
* OTA input INN
XOTA  VDD VSS XN XP OUTP OUTN CMC VBN VBNC VBP VBPC ota_half
XCMFB VDD VSS OUTP OUTN CMC VCM VCMB S SB A AB cmfb_half
XNET  VDD VSS INP INN XP XN OUTP OUTN VREFP VREFN VCM VCMX H HB L LB
+ S SB SE SEB A AB mdac_half_network
.ends mdac_half
