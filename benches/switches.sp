switches: on-resistance of the MDAC transmission gates over the input range
* ----------------------------------------------------------------------------
* switches.sp  input and stage-to-stage switch resistance
* ----------------------------------------------------------------------------
.param vdd = 1.8

VDD  vdd  0  {vdd}

* input switch and stage-to-stage switch, closed, 1 mV across each
VA1  a1   0  0.85
VB1  b1   0  0.851
XIN  a1 b1 vdd 0 vdd 0 mdac_full_tg_input
VA2  a2   0  0.85
VB2  b2   0  0.851
XSTG a2 b2 vdd 0 vdd 0 mdac_full_tg_small
VA3  a3   0  0.85
VB3  b3   0  0.851
XHLF a3 b3 vdd 0 vdd 0 mdac_half_tg_small

* The gates are private subcircuits of the MDAC network files. The stage-1
* network is drawn, and its extraction is flat, so its schematic file is
* read here for the gate definitions alone (the row judges device sizes;
* the extraction adds no wire resistance). The half stage is not drawn, and
* signoff supplies its files for a deck that instantiates it, so one idle
* half-stage MDAC sits here with every pin grounded.
.include $ROOT/cells/mdac_full_network.spice
XHALF 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 mdac_half

.control
set noaskquit
let input_worst = 0
let stage_worst = 0
foreach level 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2 1.25
  alter va1 dc = $level
  alter vb1 dc = $level + 0.001
  alter va2 dc = $level
  alter vb2 dc = $level + 0.001
  alter va3 dc = $level
  alter vb3 dc = $level + 0.001
  op
  let input_ohm = 0.001/abs(i(vb1))
  let full_ohm  = 0.001/abs(i(vb2))
  let half_ohm  = 0.001/abs(i(vb3))
  echo "at $level V: input $&input_ohm, stage-to-stage $&full_ohm and $&half_ohm Ohm"
  if input_ohm > input_worst
    let input_worst = input_ohm
  end
  if full_ohm > stage_worst
    let stage_worst = full_ohm
  end
  if half_ohm > stage_worst
    let stage_worst = half_ohm
  end
end
echo input_switch_ohm = $&input_worst
echo stage_switch_ohm = $&stage_worst
.endc
.end
