# Dawlet

Dawlet is a 2.4 GHz low-noise amplifier hard macro on IHP SG13G2 for the receive path of a
low-power radio: an inductively degenerated cascode stage with a current-mirror bias from the
bench's 100 uA reference, a power-down switch, and a production test mode that reads the
amplifier's gain as a DC voltage through a square-law detector. It runs from 1.08 to 1.32 V
(1.2 V nominal), -40 to 85 C. The core (every MOS, rppd and cap_cmim) is hand-written SPICE at
transistor level; the gate, source and load spirals sit outside the core as lumped 2-pi models
generated from their geometry and the kit's layer stack, as do the RF pads.

## Block diagram

```
           pad             off-core spiral  |<-------------------- drawn core: dawlet_core ------------------->|
 rfin o--[Cpad+Rsub/Csi]--+---[ Lg 2-pi ]---o lg --[Cblk]--+-- g --||M1     drn o---[ Ld 2-pi ]--- vdd (decoupled)
                          |                                |        |  M2 (gate: rppd-cmim from vdd)
       lna_inject --------+ (coupler <- switch <- tin)   Rfeed     src o--[ Ls 2-pi, with its leads ]-- vss
                          |                                |                         drn --[Cout match]-- rfout o--[pad]
       tap_in ------------+                         lna_bias mirror <-- iref o (bench)                |
                                                    lna_pdsw (en)                         tap_out ----+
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

## Results

The table below is the last whole sign-off run; the benches print more (s11_db at 2.44 GHz,
isolation_db, turn_on_ns, each spiral's L and Q), collected with the design review's findings in
docs/review.md.

<!-- results: begin -->
<!-- results: end -->

## Sign-off

The project needs `signoff`, the sign-off tool installed on the development machines; it judges
every locked row of the specification at every corner (signoff/dawlet.toml includes the locked
limits, signoff/dawlet.limits.toml). Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands on the list of open items,
signoff/pending, with its reason; CI prints that list.

## Commands

    make          build the spiral and pad models, then run the typical characterisation
                  (every bench once at tt; figures in build/char/)
    make test     build from source, run pytest, then `signoff run` on each configuration in signoff/

`make results` rewrites the table above from the last `signoff run` (tools/results.py).
`.ci/run` installs what the project uses (numpy, scikit-rf and pytest from PyPI) and runs `make test`.

What the machine must have: ngspice 45 (with the kit's OSDI models), the IHP SG13G2 kit under
$PDK_ROOT (default /opt/pdk), signoff, python3 with pip, make and patch.

## Where things are

| folder | what |
|---|---|
| circuit/ | one block a file: lna_stage, lna_bias, lna_pdsw, lna_inject, lna_detector; dawlet_core.sp (the core), dawlet.sp (the macro with spirals and pads) |
| benches/ | plain ngspice decks: sparam, noise, testmode, power, function, inductors (common.inc: supply through a bond wire, bias reference) |
| tools/ | spiral.py and pad.py (2-pi generators; geometry in geometry.toml), extract.py (L and Q from Touchstone), reduce.py (S-parameter figures), testproc.py (the production test procedure), results.py |
| signoff/ | dawlet.toml, dawlet.limits.toml (locked copy), pending (open items) |
| tests/ | pytest; cases/ (the project's own inputs), faults/ (planted bugs that signoff applies to a copy) |
| docs/ | review.md (the design review's findings and the runs that show them), design-notes.md (failures met: cause, fix) |

Not built yet (each listed in signoff/pending): the Verilog-A model and its bench, the drawn core
with its extracted sign-off, and the layout and model faults.
