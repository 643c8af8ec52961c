* ----------------------------------------------------------------------------
* clock_generator.spice  non-overlapping two-phase clock generator
* ----------------------------------------------------------------------------

.subckt clock_generator VDD VSS CLK P1 P1B P1E P1EB P2 P2B P2E P2EB CLKD

* input buffer
XIB1 CLK  clkb VDD VSS clock_generator_inv wn=1 wp=2.2      ; 2.2:1 for equal edges, a light load on the bench clock
XIB2 clkb clkt VDD VSS clock_generator_inv wn=1 wp=2.2

* cross-coupled NOR core, fed back from the driven phase outputs
XNOR1 clkb P2 x1 VDD VSS clock_generator_nor wn=1 wp=4     ; PMOS 4x for the series stack
XNOR2 clkt P1 x2 VDD VSS clock_generator_nor wn=1 wp=4

* phase paths
XPH1 x1 P1E P1EB P1 P1B VDD VSS clock_generator_phase
XPH2 x2 P2E P2EB P2 P2B VDD VSS clock_generator_phase

* correction logic clock
XCD1 P1    clkdb VDD VSS clock_generator_inv wn=0.42 wp=0.92  ; minimum, so P1 is barely loaded
XCD2 clkdb CLKD  VDD VSS clock_generator_inv wn=1.5  wp=3.3   ; drives the logic's clock input and its wire

* estimated wire loads
CW1 clkb  VSS 2f
CW2 clkt  VSS 2f
CW3 x1    VSS 3f
CW4 x2    VSS 3f
CW5 clkdb VSS 2f
CW6 CLKD  VSS 10f
CW7 P1    VSS 10f
CW8 P1B   VSS 10f
CW9 P1E   VSS 10f
CW10 P1EB VSS 10f
CW11 P2   VSS 10f
CW12 P2B  VSS 10f
CW13 P2E  VSS 10f
CW14 P2EB VSS 10f

.ends clock_generator

* ----------------------------------------------------------------------------
* one phase: delay, early pair, lead delay, main pair
* ----------------------------------------------------------------------------

.subckt clock_generator_phase x early earlyb phase phaseb vdd vss

* non-overlap delay
XD1 x  d1 vdd vss clock_generator_inv wn=0.42 wp=1 l=1     ; L 1, about 0.5 ns a stage (delay table, tt), sets most of the 2.1 ns gap
XD2 d1 a  vdd vss clock_generator_inv wn=0.42 wp=1 l=1

* early pair
XE a early earlyb vdd vss clock_generator_pair s=0.4       ; summing-node switches and strobes only

* lead delay
* The early-phase lead must stay within 0.3 to 0.6 ns from ff at 1.9 V and
* -40 C to ss at 1.7 V and 85 C, a window of 2:1. Minimum-width L 0.35
* inverters spread 2.0:1 over that range, these about 1.8:1.
XL1 a  l1 vdd vss clock_generator_inv wn=0.84 wp=2 l=0.42  ; L 0.42 sets 0.32 to 0.56 ns of lead, twice minimum width for a smaller spread
XL2 l1 b  vdd vss clock_generator_inv wn=1.68 wp=4 l=0.35  ; twice XL1, a sharp edge into the main pair

* main pair
XP b phase phaseb vdd vss clock_generator_pair s=1         ; sized for 1.5 pF of switch gates per phase line

* estimated wire loads
CW1 d1 vss 2f
CW4 a  vss 3f
CW5 l1 vss 2f
CW6 b  vss 3f

.ends clock_generator_phase

* ----------------------------------------------------------------------------
* complementary driver pair, s = 1 for 1.5 pF per output
* ----------------------------------------------------------------------------

.subckt clock_generator_pair in out outb vdd vss s=1

* true output, four stages tapered by about 3.5 to the load
XT1 in t1  vdd vss clock_generator_inv wn={1.05*s} wp={2.3*s}
XT2 t1 t2  vdd vss clock_generator_inv wn={2*s}    wp={4.4*s}
XT3 t2 t3  vdd vss clock_generator_inv wn={5*s}    wp={15*s}
XT4 t3 out vdd vss clock_generator_inv wn={20*s}   wp={62*s}

* complement output, three stages
XB1 in b1   vdd vss clock_generator_inv wn={1.2*s} wp={2.6*s}
XB2 b1 b2   vdd vss clock_generator_inv wn={5*s}   wp={15*s}
XB3 b2 outb vdd vss clock_generator_inv wn={20*s}  wp={62*s}

* alignment keepers
* The weak cross-coupled pair ties the true and complement paths together, so
* their edges stay aligned and both gates of a transmission gate switch
* together.
XK1 t3 b2 vdd vss clock_generator_inv wn={1.05*s} wp={2.3*s}
XK2 b2 t3 vdd vss clock_generator_inv wn={1.05*s} wp={2.3*s}

* estimated wire loads
CW1 t1 vss 2f
CW2 t2 vss 2f
CW3 t3 vss 5f
CW4 b1 vss 2f
CW5 b2 vss 5f

.ends clock_generator_pair

* ----------------------------------------------------------------------------
* gates
* ----------------------------------------------------------------------------

.subckt clock_generator_inv in out vdd vss wn=1 wp=2.2 l=0.15
XMN out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clock_generator_inv

.subckt clock_generator_nor a b out vdd vss wn=1 wp=4
XMNA out a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB out b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB out b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clock_generator_nor
