* ----------------------------------------------------------------------------
* sources.inc  bench supply, references, bias current and clock
* ----------------------------------------------------------------------------
* The deck sets vdd, per, t0, ibias, ramp and powerup before this include.
* With powerup = 1 the supply, references and bias current rise from zero
* over ramp; with powerup = 0 they stand at their values from the start.

* ------------------------------------------------------------------ supply
VDD   vdd     0      pwl(0 {vdd*(1-powerup)} {ramp} {vdd})

* ------------------------------------------------------------------ references
* The references follow the supply up, because a reference held ahead of an
* unpowered supply forward-biases drain junctions.
VRP   vrefp_s 0      pwl(0 {1.25*(1-powerup)} {ramp} 1.25)
VRN   vrefn_s 0      pwl(0 {0.45*(1-powerup)} {ramp} 0.45)
VCM   vcm_s   0      pwl(0 {0.85*(1-powerup)} {ramp} 0.85)
RRP   vrefp_s vrefp  20
RRN   vrefn_s vrefn  20
RCM   vcm_s   vcm    20

* ------------------------------------------------------------------ bias current
IB    vdd     ibias  pwl(0 {ibias*(1-powerup)} {ramp} {ibias})
RIB   vdd     ibias  10meg

* ------------------------------------------------------------------ bench clock
* rising at t0 + k per, high for half a period
VCLK  clk_s   0      pulse(0 {vdd} {t0} 0.5n 0.5n {per/2-0.5n} {per})
RCLK  clk_s   clk    50
