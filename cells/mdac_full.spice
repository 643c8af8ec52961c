* ----------------------------------------------------------------------------
* mdac_full.spice  stage-1 flip-around MDAC with bottom-plate sampling
* ----------------------------------------------------------------------------

.subckt mdac_full VDD VSS INP INN OUTP OUTN VREFP VREFN VCM VCMX H HB L LB
+ S SB SE SEB A AB VBN VBNC VBP VBPC VCMB

* XP holds the charge of INP and feeds back to OUTP, so it drives the
* OTA input INN
XOTA  VDD VSS XN XP OUTP OUTN CMC VBN VBNC VBP VBPC ota_full
XCMFB VDD VSS OUTP OUTN CMC VCM VCMB S SB A AB cmfb_full
XNET  VDD VSS INP INN XP XN OUTP OUTN VREFP VREFN VCM VCMX H HB L LB
+ S SB SE SEB A AB mdac_full_network
.ends mdac_full
