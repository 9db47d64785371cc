# Dawlet

Dawlet is a 2.4 GHz low-noise amplifier hard macro on IHP SG13G2 for the receive path of a
low-power radio: an inductively degenerated cascode stage with a current-mirror bias from the
bench's 100 uA reference, a power-down switch, and a production test mode that reads the
amplifier's gain as a DC voltage through a square-law detector. It runs from 1.08 to 1.32 V
(1.2 V nominal), -40 to 85 C. The core (every MOS, rppd and cap_cmim) is hand-written SPICE at
transistor level, drawn by a script with the kit's PCells (layout/core.py) and signed off on its
extracted netlist; the gate, source and load spirals sit outside the core as lumped 2-pi models
generated from their geometry and the kit's layer stack, as do the RF pads.

## Block diagram

```
           pad             off-core spiral  |<-------------------- drawn core: dawlet_core ------------------->|
 rfin o--[Cpad+Rsub/Csi]--+---[ Lg 2-pi ]---o lg --[Cblk]--+-- g --||M1     drn o---[ Ld 2-pi ]--- vdd (decoupled)
                          |                                |        |  M2 (gate: rppd-cmim from vcg)
       lna_inject --------+ (coupler <- switch <- tin)   Rfeed     src o--[ Ls 2-pi, with its leads ]-- vssls
                          |                                |                         drn --[Cout match]-- rfout o--[pad]
       tap_in ------------+                         lna_bias replica <-- iref o (bench)                |
                                                    lna_pdsw (en; vcg)                    tap_out ----+
 lna_detector: tap_in | tap_out (series-shunt-series, by tm and tap) --> follower (source bypassed) --> R-C --> vdet o
               matched follower with no RF --> R-C --> vdetref o
```

| pin | role |
|---|---|
| rfin, rfout | RF input and output, 50 Ohm |
| tin | test injection input (test mode), 50 Ohm |
| vdet, vdetref | detector output and its matched reference, read as vdet - vdetref by the tester's meter |
| en, tm, tap | CMOS mode pins: en=0 power-down; en=1 tm=0 amplifier; en=1 tm=1 test mode, tap=0 input tap, tap=1 output tap |
| iref | bias reference current from the bench, 100 uA |
| vdd, vss | supply 1.2 V nominal, and ground |
| vssls | ground of the source inductor Ls: a pad and bond wire of its own, joined to vss off the macro (design review R16) |

A floating mode pin has a state through a weak pull: en floating is power-down, tm and tap floating
are amplifier mode and the input tap (design review R19). iref sits 0.60 V or more under vdd at every
corner, so a source from the same supply can deliver it.

Ports that differ from the architecture's table of blocks: lna_stage, lna_bias and lna_pdsw share vcg,
the cascode gates' supply that lna_pdsw takes to vss in power-down (so that M2 stacks off M1's
leakage, R18); lna_inject and lna_detector take en, since every test-mode leg is gated by en as well
as tm (R18); the macro dawlet has the pin vssls (R16). dawlet_core's ports are as planned. One bench
beside the architecture's: isolation, an AC run that the architecture puts at the end of the testmode
bench, in a deck of its own, so that the row testmode_isolation and the layout fault aimed at it rerun
in seconds; testmode no longer prints isolation_db. The power-down current is the pins bench's alone
(every tm, tap state); the power bench reads the amplifier on.

## Layout

![the drawn core](docs/layout.png)

The core is drawn by layout/core.py (klayout.db and the kit's PCells; a subcell per block) into
build/gds/dawlet_core.gds, which is never committed. Its area is 302.70 x 322.20 um = 97,530 um²
(reported, no limit; the architecture's estimate was about 250 x 250 um). `signoff run
signoff/dawlet_core.toml` runs the kit's DRC deck, LVS against circuit/dawlet_core.sp, Magic's
capacitance extraction and the row core_s21 on the full extracted netlist. The macro's rows
(signoff/dawlet.toml) run on a reduced copy of that extraction, tools/pex_reduce.py, which joins the
fingers of each extracted multi-finger device into one instance of m copies (design review R28);
at tt it gives the full extraction's figures (S21 12.828 dB both; test-mode gain error 0.0779 dB
both, signoff sim of 2026-12-25). The core run of 2026-12-25 (`signoff run --release signoff/dawlet_core.toml`,
SIGNOFF PASS): DRC without errors in the kit's deck, LVS matched, the LEF abstract judged, core_s21 on the full extraction
12.72 dB at tt, 11.50 at ss_hot, 13.42 at ss_cold, 13.87 dB at ff_cold (limit 10 dB).
docs/layout.png is made by `make layout-png` (layout/plot.py) from the GDS.

## Model

model/dawlet.va (Verilog-A, compiled by OpenVAF; continuous-time only) is Dawlet for a system
designer, written as its equations: the amplifier as a unilateral two-port at 2.44 GHz (each port's
admittance as a conductance with a capacitance or an inductance, the transfer y21 with its phase),
the output current saturating as a hyperbolic tangent, and the detector's law, vdet - vdetref =
k v^2 for v the peak swing at the chosen tap's node, with the filter's time constant. The model
bench, model/fit.py (`signoff run` runs it at every corner as the command bench `model`), takes the
parameters from runs of the blocks at that corner, on the drawn core's extraction as signed off:
the core alone at its seven RF ports (its Y matrix at 2.44 GHz, each port held at its DC level in
the macro), each spiral model and the pad model alone, the stage's amplitude sweep in its embedding
(only the gain's fall is taken), and the detector alone with the tap nodes held by sources. It then
runs the model and compares its S21 with the whole macro's. Each run leaves the fitted `.model` line
in build/signoff/dawlet/spec/model/CORNER/model_card.inc.

Figures (the model bench in `signoff run --release signoff/dawlet.toml` of 2026-12-25, the model
fitted on the extracted core):

- S21 error against the transistors: 5e-7 dB or less (locked row model, 0.5 dB). The blocks'
  small-signal runs join exactly, so this row checks the joining and the model's equations rather
  than an approximation; the model leaves out S12 (-27.3 to -29.2 dB on the transistors).
- Input P1dB from the model: -13.0 dBm (ff_cold), -11.0 (tt), -10.9 (ss_cold), -9.5 (ss_hot) (stretch
  row p1db, -18 dBm or more; the architecture's target, -16 dBm, is met too); the stage's own sweep
  gives -13.1, -11.0, -10.9 and -9.6 dBm. The transistor-level compression record (`make compression`,
  tt, schematic, run of 2026-12-25 16:22 UTC): -10.40 dBm of input P1dB at 13.29 dB of small-signal
  gain (the schematic's S21 at tt is 13.29 dB, the extracted core's 12.83 dB). As a second method
  for the sweep, the model bench's sweep run by hand on the schematic at tt gives -10.51 dBm at
  13.29 dB (2026-12-25): the two benches, their levels and holds apart, agree within 0.11 dB.
- Detector: k 0.72 (ss_hot) to 0.89 (ss_cold) V/V^2 at the tapped node; the two taps within 0.011 dB
  of each other; the law from 30 to 60 mV 6.004 to 6.014 dB (square law: 6.02 dB); time constant
  8.9 to 10.5 ns.

The model fault (ld_diameter_mistyped, below) shows that the parameters come from the circuit: a slip
in Ld's geometry drops the model's own S21 to 4.2 to 5.7 dB.

## Views for an integrator

- the model, model/dawlet.va, with its parameters per corner as above (`make model` compiles it);
- the LEF abstract of the drawn core, build/lef/dawlet_core.lef (`make lef`, layout/lef.py; never
  committed): CLASS BLOCK, 302.70 x 322.20 um, each port a PIN on the metal it is labelled on in
  layout/core.py, all other metal under OBS; signoff/dawlet_core.toml's lef check judges it;
- the macro's S-parameters at each corner, build/touchstone/dawlet_CORNER.s2p (`make touchstone`:
  the sparam bench on the extracted core; never committed);
- the datasheet, docs/datasheet.md (`make datasheet`, tools/datasheet.py, from the last runs).

## Results

The table below is the last whole sign-off run; the benches print more (s11_db at 2.44 GHz,
isolation_db, turn_on_ns, each spiral's L and Q), collected with the design review's findings in
docs/review.md.

<!-- results: begin -->
Generated by tools/results.py (`make results`) from `signoff run --release signoff/dawlet.toml` of 2026-12-25, whose verdict was SIGNOFF PASS. Source says what each row ran on: "extracted" is the drawn core's extracted netlist (capacitance; the project's reduced copy, tools/pex_reduce.py) with the spirals and pads as 2-pi models; "spiral models" are the inductors bench's rows on the models alone; "model" rows are the model bench's, the Verilog-A model fitted from block runs on the netlist named beside it. Worst is the worst corner's figure; Least and Greatest span the corners the row runs at. Open items: signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| S21 at 2.44 GHz | at least 12 | 12.828 | dB | tt | 12.828 | 12.828 | met | extracted |
| lowest S21 across 2.40 to 2.48 GHz | at least 10 | 11.499 | dB | ss_hot | 11.499 | 13.874 | met | extracted |
| highest noise figure across 2.40 to 2.48 GHz, from .noise with a 290 K source | at most 4.5 | 2.3866 | dB | ss_hot | 1.1394 | 2.3866 | met | extracted |
| highest S11 across 2.40 to 2.48 GHz | at most -8 | -21.328 | dB | ff_cold | -29.557 | -21.328 | met | extracted |
| lowest Edwards-Sinsky mu from 0.1 to 10 GHz | at least 1 | 1.0429 |  | ss_hot | 1.0429 | 1.0525 | met | extracted |
| test-mode gain (two levels, both taps, detector read as DC) against S21 at 2.44 GHz | at most 1.5 | 0.14364 | dB | ff_cold | 0.048033 | 0.14364 | met | extracted |
| the same, over fixed-seed mismatch samples of taps and detector | at most 1.5 | 0.13889 | dB | tt sample 16 | 0.01803 | 0.13889 | met | extracted |
| power from the supply, amplifier on, test mode off (the specification allows the schematic) | at most 11 | 7.0503 | mW | tt | 7.0503 | 7.0503 | met | extracted |
| whole macro in a transient: enabled through its pin, a 2.44 GHz tone through 50 ohm, gain from the output swing | at least 12 | 12.762 | dB | tt | 12.762 | 12.762 | met | extracted |
| the same transient at every corner | at least 10 | 11.542 | dB | ss_hot | 11.542 | 13.884 | met | extracted |
| overshoot of the bias loop's node (the replica's gate) on a 10 % step of iref | at most 10 | 0.017811 | % | ss_hot | 0.0011969 | 0.017811 | met | extracted |
| Verilog-A model against the transistors on S21 at 2.44 GHz, parameters from block runs at the same corner | at most 0.5 | 4.7629e-07 | dB | ss_cold | 3.4594e-09 | 4.7629e-07 | met | model against extracted |
| input 1 dB compression point, from the model | at least -18 | -13.008 | dBm | ff_cold | -13.008 | -9.5375 | met (stretch) | model (fitted on extracted) |
| highest noise figure across the band at the typical corner | at most 3.5 | 1.7288 | dB | tt | 1.7288 | 1.7288 | met (stretch) | extracted |
| the noise bench's source resistor is at 290 K (ngspice 45 reads a resistor's temp 27 K high) | at least 289.5, at most 290.5 | 290 | K | tt | 290 | 290 | met | extracted |
| vdd minus the iref pin's voltage at 100 uA, so that a reference from the same supply has room (R20) | at least 0.3 | 0.60211 | V | ss_hot | 0.60211 | 0.92091 | met | extracted |
| the supply's current with en low, the largest over tm, tap = 00, 01, 10, 11 (R18; architecture, modes) | at most 1 | 0.084101 | uA | ff_cold | 0.0021965 | 0.084101 | met | extracted |
| en let go from high: the supply's current once it has fallen (floating en is power-down, R19) | at most 1 | 0.09246 | uA | ff_cold | 0.010998 | 0.09246 | met | extracted |
| tm let go from high: the detector's gate bias (at vss in amplifier mode; floating tm is amplifier mode, R19) | at most 10 | 0.0030971 | mV | ss_hot | -0.00072472 | 0.0030971 | met | extracted |
| tap let go from high in test mode: the input tap's select line over vdd (floating tap is the input tap, R19) | at least 0.9 | 0.99993 |  | ss_hot | 0.99993 | 0.99999 | met | extracted |
| tap let go from high in test mode: the output tap's select line over vdd, off (R19) | at most 0.1 | 3.6067e-07 |  | ff_cold | 3.7745e-08 | 3.6067e-07 | met | extracted |
| turn-on to 1 % of the supply current from en's edge at 20 ns: settled before the function bench's tone starts at 2 us (R21) | at most 1800 | 1255.2 | ns | ss_hot | 823.48 | 1255.2 | met | extracted |
| the Verilog-A model's S21 at 2.44 GHz, parameters from block runs at the corner (the specification's 10 dB at every corner) | at least 10 | 11.601 | dB | ss_hot | 11.601 | 13.952 | met | model (fitted on extracted) |
| Q of Lg at 2.44 GHz, port 2 shorted (architecture: Q near 10 at tt, 7.6 ss_hot, 13 ff_cold) | at least 10 | 7.828 |  | ss_hot | 7.828 | 13.817 | missed (stretch) | spiral models |
| Q of Ld at 2.44 GHz (R9 judged the gain with Ld at Q 10; the gain is set by the de-Q'd load) | at least 10 | 5.5633 |  | ss_hot | 5.5633 | 11.937 | missed (stretch) | spiral models |
| Q of Ls at 2.44 GHz (the project's own floor: no target in the architecture; its series R joins Re Zin) | at least 5 | 3.8967 |  | ss_hot | 3.8967 | 8.7621 | missed (stretch) | spiral models |
| L of Lg with its leads at 2.44 GHz, Im(-1/Y12)/omega (the input match was tuned on the extracted stage with 6.57 nH at tt) | at least 6.45, at most 6.7 | 6.5258 | nH | ss_hot | 6.5258 | 6.6024 | met (stretch) | spiral models |
| self-resonance of Lg, port 2 shorted: at least 3 x 2.44 GHz (architecture, mu) | at least 7.32 | 9.764 | GHz | ff_cold | 9.764 | 9.8966 | met (stretch) | spiral models |
| self-resonance of Ls, port 2 shorted: at least 3 x 2.44 GHz | at least 7.32 | 45.039 | GHz | ff_cold | 45.039 | 46.642 | met (stretch) | spiral models |
| self-resonance of Ld, port 2 shorted: at least 3 x 2.44 GHz | at least 7.32 | 16.225 | GHz | ff_cold | 16.225 | 16.611 | met (stretch) | spiral models |
| Lg's noise temperature over the circuit's (R13) | at least 0.99, at most 1.01 | 1 |  | ss_cold | 1 | 1 | met | spiral models |
| Ls's noise temperature over the circuit's (R13) | at least 0.99, at most 1.01 | 1 |  | tt | 1 | 1 | met | spiral models |
| Ld's noise temperature over the circuit's (R13) | at least 0.99, at most 1.01 | 1 |  | ss_hot | 1 | 1 | met | spiral models |
| a lone resistor's noise temperature over the circuit's in the inductors deck (the second method, R13) | at least 0.999, at most 1.001 | 1 |  | tt | 1 | 1 | met | spiral models |
| lowest mu from 0.1 to 10 GHz with the supply wire at 0.3 to 2 nH and vss through 0 to 0.5 nH (R16) | at least 1 | 1.0401 |  | ss_cold lsup=0.5n lvss=0.5n | 1.0401 | 1.0525 | met | extracted |
| lowest S21 across the band in the same package grid (R6: the degeneration loop is longer than Ls) | at least 10 | 8.9421 | dB | ss_hot lsup=2n lvss=0.5n | 8.9421 | 13.89 | missed (stretch) | extracted |
| highest S11 across the band in the same package grid (R6) | at most -8 | -13.735 | dB | ff_cold lsup=2n lvss=0.5n | -30.215 | -13.735 | met (stretch) | extracted |
| rfout's leak onto the detector's gate with the input tap chosen, rfout driven alone (R2) | at least 60 | 64.135 | dB | ss_hot | 64.135 | 69.464 | met | extracted |
| tin-to-rfin transfer at the upper test level against the lower level's (R8) | at least -0.05, at most 0.05 | 0.01708 | dB | ff_cold | 0.0097274 | 0.01708 | met | extracted |
| the input tap's step at the upper level (R3) | at least 100 | 137.37 | uV | ff_cold | 137.37 | 255.42 | met | extracted |
| the detector's time constant with the tester's meter, read from the output tap's upper step (R7) | at most 50 | 10.718 | ns | ss_hot | 9.4316 | 10.718 | met | extracted |
| time from a level's start to its reading window, in the detector's time constants (R7) | at least 10 | 11.472 |  | ss_hot | 11.472 | 13.036 | met | extracted |
| test-mode gain against S21 over 16 fixed-seed mismatch samples of taps and detector, at ss_hot, ss_cold and ff_cold | at most 1.5 | 0.20599 | dB | ff_cold sample 7 | 0.0065755 | 0.20599 | met | extracted |
<!-- results: end -->

## Sign-off

The project needs `signoff`, the sign-off tool installed on the development machines; it judges
every locked row of the specification at every corner. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the list of
open items, signoff/pending, with its reason; CI prints that list. Two configurations:

- signoff/dawlet.toml (includes the locked limits, signoff/dawlet.limits.toml): every row of the
  macro on the drawn core's extracted netlist at every corner, the model bench, and four planted
  faults, each a patch under tests/faults/ that signoff applies to a copy and rebuilds before it runs
  the row the fault must fail: pdsw_enable_inverted (the power-down switch's gates driven by en
  instead of its inverse; s21_typ), bias_replica_one_finger (the replica drawn with two fingers in
  place of four; power), rfout_over_input_tap (a layout slip that LVS passes: rfout's route laid
  beside the input tap's inner node; testmode_isolation), each rebuilt by `make -B gds extracted`,
  and the model fault ld_diameter_mistyped (Ld's outer diameter typed 172.5 um for 272.5 um in
  tools/geometry.toml, rebuilt by `make -B models`; model_s21, the model's own S21, read by the
  model bench's small-signal half, model_two_port).
- signoff/dawlet_core.toml (includes signoff/dawlet_core.limits.toml): the drawn core's DRC with the
  kit's deck, LVS, Magic's capacitance extraction, the LEF abstract (the lef check) and the row
  core_s21 at every corner.

Release (`signoff run --release` on each configuration, 2026-12-25): signoff/dawlet.toml SIGNOFF PASS
(all 32 rows met at every corner on the extracted core, the model's included, in 1276 s; the four
faults caught in 11 s); signoff/dawlet_core.toml SIGNOFF PASS (DRC, LVS, extraction, the LEF
abstract and core_s21). What stays open is the project's own and gates no sign-off row: signoff/pending
holds spiral_ladder_l_inf (R14's bound on the spiral models' skin ladder, unmet after analysis: 1.46
times the trace's internal inductance against a bound of 1), and the table above prints the stretch
rows missed (Q of Lg and Ls at ss_hot and of Ld at every corner but ff_cold; package_s21 8.94 dB at
ss_hot with vss through 0.5 nH).

CI time (design review R28): the release runs above, on this machine's 8 cores, took 1276 s for the
macro's rows, 11 s for its faults and under a minute for the drawn core's run; .ci/run adds building,
extracting and pytest, about a minute, so CI comes to about 23 minutes. Its CPU time was not measured
for this commit: .ci/run on a clean clone of the drawn-core landing took 162 min of CPU (21 min 16 s),
and the model bench adds four runs of about 5 min each, about 182 min in all, or about 91 min on a
2-core machine, within CI's 120 min (an estimate: no 2-core machine was run). Most of it is the
testmode bench's 68 two-tap transients, at 2 min or more each.

## Commands

    make          build the spiral and pad models, then run the typical characterisation
                  (every bench once at tt; figures in build/char/)
    make test     build from source (models, the drawn core, its extraction and LEF), run pytest,
                  then `signoff run` on each configuration in signoff/
    make gds      draw the core: build/gds/dawlet_core.gds (layout/core.py)
    make extracted  extract it (signoff extract) and write the reduced copy the macro's rows run on
    make lef      the core's LEF abstract, build/lef/dawlet_core.lef (layout/lef.py)
    make model    compile the Verilog-A model, build/model/dawlet.osdi (OpenVAF)
    make touchstone  the macro's S-parameters at each corner, build/touchstone/dawlet_CORNER.s2p
    make compression  the transistor-level compression record at tt on the schematic (about 17 min)
    make datasheet  docs/datasheet.md and its plots from the last runs (tools/datasheet.py)
    make layout-png  docs/layout.png from the GDS

`make results` rewrites the table above from the last `signoff run` (tools/results.py).
`.ci/run` installs what the project uses (numpy, scikit-rf, matplotlib and pytest from PyPI) and
runs `make test`.

What the machine must have: ngspice 45 (with the kit's OSDI models), OpenVAF, the IHP SG13G2 kit
under $PDK_ROOT (default /opt/pdk), signoff, KLayout (with its Python module in $PYTHON_EXE for the
picture and the LEF), Magic and Netgen, python3 with pip, make and patch.

## Where things are

| folder | what |
|---|---|
| circuit/ | one block a file: lna_stage, lna_bias, lna_pdsw, lna_inject, lna_detector; dawlet_core.sp (the core), dawlet_offcore.sp (the spirals and pads around it), dawlet.sp (the macro: both) |
| benches/ | plain ngspice decks: sparam, package, noise, testmode, isolation, power, function, inductors, bias, pins, and compression (a record, run by `make compression`); common.inc (the kit's typical models and the macro), supply.inc (supply through a bond wire, the bias reference through a source with a real compliance), amp_mode.inc and meter.inc |
| model/ | dawlet.va (the Verilog-A model) and fit.py (the model bench: block runs, fit, model runs) |
| layout/ | the drawn core: core.py (the top cell), stage.py, detector.py and blocks.py (lna_bias, lna_pdsw, lna_inject), columns.py (columns of small MOS), kit.py (the kit's PCells, wires, labels, netlist reading), paths.py, plot.py (docs/layout.png), lef.py (the LEF abstract) |
| tools/ | spiral.py and pad.py (2-pi generators; geometry in geometry.toml), extract.py (L and Q from Touchstone), reduce.py (S-parameter figures), testproc.py (the production test procedure), pex_reduce.py (the reduced extraction), compression.py (the compression record's reduction), results.py (the table above), datasheet.py (docs/datasheet.md) |
| signoff/ | dawlet.toml (the macro's rows), dawlet_core.toml (the drawn core: DRC, LVS, LEF, core_s21), their locked limits dawlet.limits.toml and dawlet_core.limits.toml (copies of the lock), pending (open items) |
| tests/ | pytest; cases/ (the project's own inputs), faults/ (planted bugs that signoff applies to a copy) |
| docs/ | datasheet.md (generated, with its plots), review.md (the design review's findings and the runs that show them), design-notes.md (failures met: cause, fix), layout.png |
