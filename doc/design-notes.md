# Dawlet design notes: failures met, their causes and fixes

Each note: what failed and where it was seen; the cause; the fix. Figures are from the schematic
(the five blocks as transistors with their estimated wire loads, the spirals and pads as 2-pi
models), at tt unless a corner is named, from the runs named with them.

## Noise bench: the 290 K source read 317 K
- Seen: a 50 Ohm resistor with `temp=16.85` alone into a noiseless load gave 4kTR with T = 317 K
  in .noise (hand run of 2026-12-25, ngspice 45); `dtemp=-10.15` and `temp=-10.15` both give 290 K.
- Cause: ngspice 45 reads a resistor's instance temperature 27 K high (it behaves as a difference
  from 27 C), whatever the circuit's temperature.
- Fix: the source is `Rs ... temp=-10.15`; the bench measures the same resistor alone on every run
  and prints `src_temp_k`, held to 289.5 to 290.5 K by the project's row noise_source at every corner.

## Noise bench: the figures were not found after .noise
- Seen: `vector inoise_spectrum is not available` (first noise run of 2026-12-25).
- Cause: after `noise` the current plot is the integrated-noise plot, not the spectrum.
- Fix: `setplot noise1` (and `noise3` for the calibration) before reading the spectra.

## Spiral models stalled every transient
- Seen: power bench at tt, `Timestep too small; time = 1.99e-14 ... trouble with node xdut.xlg.llb_int2`.
- Cause: the inductances were written with `temper` in their values (the skin section's share);
  ngspice turns such an inductor into a behavioural source with internal nodes, which stalls.
- Fix: tools/spiral.py sets every inductance at 27 C (from tm2_rsh) and keeps `temper` in the
  resistors only; the skin section became R||L with X = 4R at 2.44 GHz, so that its real part still
  follows the hot or cold R_AC - R_DC to about 3 % (module docstring). Power at tt: 6.89 mW.

## First-cut amplifier: S21 11.5 dB and S11 -12 dB at 2.44 GHz
- Seen: sparam at tt on the first cut: S21 11.48 dB (row s21_typ wants 12), Zin 31.5 - j7.5 Ohm,
  input and drain resonances at 2.60 and 2.62 GHz.
- Cause: M1 (396 um at 5.5 mA, 14 uA/um) with the pad and Cblk gives wT Ls far below the
  architecture's estimate: with Ls 0.47 nH (leads included) Re Zin was 31.5 Ohm, not 50; Ld 3.2 nH
  with Cout 0.86 pF tuned the drain high, and Rd 200 Ohm loaded it.
- Fix (hand sweeps of 2026-12-25 on copies of the sparam run): Ls 130 um (0.95 nH with leads),
  Lg 318 um (7.1 nH), Ld 265 um (4.8 nH), Cout 20 x 20 um (0.6 pF), Rd 1 kOhm. Now S21 13.8 dB,
  S11 -35.6 dB at 2.44 GHz, Zin 48.5 - j0.7 Ohm. Raising M1's current 20 % (replica 2.75 um
  fingers) gave only 0.5 dB more and was not taken.

## mu at 0.1 GHz stood at 1.0002
- Seen: sparam at every corner run: mu_min 1.0001 to 1.0002 at 0.1 GHz, the sweep's low end.
- Cause: below the band Cout blocks and Ld shorts the drain, so the output is lossless:
  |S22| = 0.9999 and mu = 1/|S22| within numerical noise of 1.
- Fix: rfout's DC return, 2 kOhm rppd to vss (XRo in lna_stage): mu 1.047 at 0.1 GHz for 0.09 dB
  of S21 (hand run of 2026-12-25 on a copy of the sparam run at tt).

## Function bench: -10.4 dB at 420 ns
- Seen: function at tt, gain_db -10.4 dB with the tone on from t = 0 and the bench ending at 420 ns;
  M1's gate at 0.335 V of its 0.56 V.
- Cause: the bias takes about 1.7 us to settle after en rises (Rf 50 kOhm with Cnb 2 pF, then Rfeed
  20 kOhm into Cblk and Ct), longer than the bench waited.
- Fix: the tone starts at 2 us and the bench ends at 2.1 us, with 100 ps the longest step and
  trtol=1 so that the steps under the tone stay short: 13.70 dB against S21 13.81 dB.
  The turn-on time (turn_on_ns, about 1.7 us) is printed for the datasheet.

## Inductors bench: two self-resonances never printed
- Seen: the first-cut inductors bench at tt printed no srf for Ls and Ld, so the 3 x 2.44 GHz
  self-resonance rows had nothing to judge.
- Cause: the sweep stopped at 10 GHz, the amplifier's span, below the lumped models' resonances
  (Ls about 51 GHz, Ld about 15.9 GHz); tools/extract.py left out a resonance it did not cross.
- Fix: the bench sweeps 0.1 to 100 GHz in 10 MHz steps; `extract.py --bench` fails, naming the
  file, when a resonance is missed; the deck's .include lines are relative to benches/.

## Spiral models read more inductance below the band (replaced under R14)
- Seen: inductors bench at tt: Lg 7.45 nH by Im(-1/Y12)/omega over 0.5 to 1 GHz, 7.13 nH at 2.44 GHz
  (8.0 nH at DC); Ls and Ld read 12 % and 9 % high at 0.5 to 1 GHz.
- Cause: the skin section R||L with X = 4R at 2.44 GHz (chosen so that its real part follows the
  temperature, see "Spiral models stalled every transient") carries about 4 (R_AC - R_DC)/omega0
  of inductance towards DC; the models are exact at 2.44 GHz, where the match was tuned.
- Not changed in this issue: a smaller X/R shrinks the excess but makes the hot and cold Q wrong.
  The datasheet states L at 2.44 GHz (lg_l judges lg_l_f0_nh); the extraction band's L is printed too.
- Replaced (design review R14, R15): tools/spiral.py now takes L from Greenhouse's segment summation of
  the drawn geometry with its leads and underpass, and its skin ladder changes the inductance by no
  more than the trace's internal inductance; tests/test_spiral.py reads each generated model's L over
  0.5 to 1 GHz within 2 % of the generator's L and checks Q at 2.44 GHz from R_AC.

## Package run: negative input resistance near 1 GHz
- Seen: package bench (vss through 0.3 nH) at tt: |S11| 1.12 and mu -1.0 at 1.0 GHz; with the ideal
  ground the sparam bench showed mu 1.047.
- Cause: the supply's bond wire and the package ground (1.3 nH together) ring with the core's
  21.6 pF of decoupling near 0.95 GHz, undamped; the core's vss bounces against the ports' ground
  and feeds the gate-source loop.
- Fix: two more 60 x 60 um cmim, each through about 25 Ohm of rppd (w 10u, l 1u), damp the ring:
  package mu 1.045 at 0.89 GHz at tt, S21 with the ideal ground 13.65 dB (was 13.72). Damping all
  four decoupling caps instead cost 1 dB of S21 (the drain tank's top lost its RF ground); two
  damped branches with 24u rppd left mu 0.98. The margin is thin: the corners are the next issue.

## Testmode bench: every reading failed
- Seen: first-cut testmode at tt, `&w1a: no such variable` on every `meas`; no readings were written
  and the second transient ran with no stop time.
- Cause: vectors made with `let` live in the current plot, so each new analysis hides them.
- Fix: all times and vdd as `.csparam` (the const plot); values carried between plots in `set` variables.

## Testmode bench: one run took over 2 minutes (R7)
- Seen: the first working two-transient deck took 3 min 7 s at tt (one thread).
- Cause: at reltol 1e-6 the truncation estimate halved the step and 30 % of steps were rejected; the
  46 PSP devices (4.6 us an evaluation against 0.7 us for an rppd) set the time.
- Fix: `method=trap trtol=100` with a 10 ps limit (readings move under 0.5 % and the gain 0.01 dB
  against trtol 7 with 5 ps); the off window follows the operating point after 10 cycles; fewer MOS in
  the decode (16 to 12) and the injection path (6 to 4). Now about 72 s a run through signoff.

## Injection shunt cost NF and gain
- Seen: sparam and noise at tt, first-cut lna_inject against the new one on the same lna_stage:
  NF 1.153 to 1.049 dB, S21 13.637 to 13.727 dB.
- Cause: the 2 um shunt (about 0.3 kOhm) behind the 97 fF coupler is a conductance (omega C)^2 R at
  rfin, about 1.4 kOhm across the 50 Ohm input.
- Fix: a 10 um shunt (62 Ohm), about 7 kOhm at rfin.

## Detector: taps read 7 % apart; isolation 39 dB (R2)
- Seen: AC probes at tt with the first sizes: tap transfers 0.441 and 0.412; 39 dB from rfout to the
  follower's gate; with decaps on the select lines, -20 dB from rfin reached the gate with the output tap chosen.
- Cause: the core's vdd carries about as much 2.44 GHz as rfin (the load tank's current through the
  decoupling and the bond wire); it reached the gate through the follower's Cgd and through select
  lines held high from vdd that couple into the tap switches' channels.
- Fix: the gates run from vdl (20 kOhm with 1 pF), the follower's drain from vdf (600 Ohm with 2.4 pF),
  97 fF decaps on the select lines: 73 dB of isolation at tt, transfers 0.676 and 0.679.

## Detector: input-tap step under 100 uV (R3)
- Seen: AC probe at tt with the first cut's 6 x 6 um taps and 0.15 pF Cc: tap-to-gate transfer 0.44,
  tin-to-rfin coupling 0.025: about 20 uV of upper step at the first cut's levels (an estimate from
  the probe, not a bench run).
- Cause: the follower's gate capacitance against small taps, and a weak coupler that cannot grow
  because the input match is tuned with it.
- Fix: 12 x 12 um taps, 0.3 pF Cc, a 24 um/0.13 um follower (transfer 0.68), a 1 pF DC block (coupling
  0.032), tester's EMF 0.25/0.5 V: 170 to 319 uV over the four corners.

## Package grid: mu under 1 whenever vss had inductance (R16)
- Seen: package bench over the review's grid (supply wire 0.3 to 2 nH, vss through 0 to 0.5 nH) at tt
  and ff_cold, schematic (signoff sim of 2026-12-25): every point with vss through 0.3 or 0.5 nH but
  one fell under mu 1, down to -0.98 (ff_cold, 1 nH supply, 0.5 nH ground, 0.89 GHz); the dips sat
  at the resonance of the supply and ground wires with the 21.6 pF of undamped decoupling.
- Cause: Ls returned to the core's vss, so the gate-source loop held the package's ground wire that
  the supply loop's ringing and the output current also cross; the bounce, raised by the input
  network's Q, fed the gate (S12 -20 dB at 2 GHz, with S21 near 14 dB).
- Fix: the degeneration's own return: Ls's outer lead goes to a ground pad of its own, vssls, bonded
  apart from vss (circuit/dawlet_offcore.sp, a new macro pin). The same grid at every corner: mu
  1.043 or more (signoff sim package, four corners, 48 points). Damping all six decoupling caps
  (6 x 5.4 pF each through about 26 ohm) instead left mu 0.83 at 4.2 GHz (tt, 2 nH supply, 0.5 nH
  ground) and cost 0.7 dB of S21 with the ideal ground, so the decoupling stays as it was.

## Extracted lna_stage: S11 -11 to -18 dB at 2.44 GHz (R26)
- Seen: sparam with lna_stage extracted from its first drawn layout (the other blocks schematic, spirals
  from the Greenhouse generator), runs of 2026-12-25: S11 at 2.44 GHz -18.0 dB at tt (Zin 49 + j13
  Ohm), -14.8 dB at ff_cold; S21 12.8 dB at tt against 13.6 dB on the schematic.
- Cause: the drawn gate and source wiring (gate to M1's drain 22 fF, gate to source 9 fF, the gate
  bus and Cblk's plate to vss about 50 fF) and the kit's model taking each extracted finger as a
  device of its own (pre_layout=0); the schematic's ng=120 device differs from 120 fingers.
- Fix: Lg's outer diameter 330 -> 315 um (7.13 -> 6.57 nH at tt), Ls's 144.5 -> 160 um (0.95 -> 1.11 nH),
  Rd 1 -> 1.5 kOhm for 0.4 dB of the gain back: abs(S11) at 2.44 GHz 0.008 (tt), 0.048 (ss_hot), 0.037
  (ss_cold), 0.061 (ff_cold) on the extracted stage; S21 12.8 dB at tt, 11.6 dB at ss_hot.

## Reduced extraction: one device of ng fingers is not the fingers' sum
- Seen: a first tools/pex_reduce.py wrote M1's 120 extracted fingers as one device with ng=120 and the
  summed diffusions: S21 14.6 dB and Zin 48 - j23 Ohm at tt against 12.8 dB and 49 + j13 Ohm with the
  fingers as extracted. A lone 396 um device at 0.55 V: gate current at 2.44 GHz 4.85 mA/V as one
  device of 120 fingers, 7.25 mA/V as 120 one-finger devices (hand deck of 2026-12-25).
- Cause: the kit divides the outer fringe capacitance by ng (cfrw = 2e-16/ng, sg13g2_moslv_parm.lib).
- Fix: each group of parallel fingers becomes one one-finger device with m = n and the fingers' mean
  diffusion; the reduced netlist then gives the figures of the full one (12.828 dB both, tt).

## Noise figure flattered by 0.6 dB: spiral resistors named `temper` (R13)
- Seen: the design review ran the noise bench with the spirals' resistors made plain: NF at 2.44 GHz
  1.65 dB at tt and 2.26 dB at ss_hot, against the bench's 1.03 and 1.30 dB (schematic).
- Cause: a resistor whose value names `temper` becomes a behavioural source in ngspice 45, and such a
  source has no noise; every series resistance of Lg, Ls and Ld was written that way.
- Fix: plain resistors with tc1/tc2 fitted to the sheet resistance's law (tools/spiral.py); the
  inductors bench prints each model's one-port noise temperature against the circuit's, with a row at
  every corner (ratio 1.000). Retuned with the noisy models, NF 1.68 dB at tt (noise bench, schematic,
  before the core was drawn).

## Bias: the reference pin stood at 1.42 V with vdd at 1.08 V (R20, R27)
- Seen: ss_cold, 1.08 V, schematic: the first cut's iref pin at 1.42 V; a bench source that cannot rise
  above the supply delivered 0.46 uA and the amplifier stayed off.
- Cause: the replica's diode was closed through an NMOS follower, so the pin sat at Vgs(MB1) + Vgs(MF);
  no shift of one Vgs gives both the pin's headroom and MB2's saturation at M1's drain voltage (R27).
- Fix: iref into an NMOS diode MN0 (40 um at L 4 um), copied into a reference of M2's source voltage
  (MB3); a PMOS-pair amplifier drives the replica's gate until the replica's drain equals it
  (circuit/lna_bias.sp). The pin sits at 0.40 to 0.48 V, 0.60 to 0.92 V under vdd (bias bench, four
  corners, schematic); loop gain 32 to 35 dB, phase margin 113 to 116 degrees (ac runs with the loop
  broken at MPb's gate, schematic); bias_loop overshoot 0 to 0.017 %.

## Bias: the reference copy read 2.6 to 5.7 % high
- Seen: M1's current at tt and ff_cold with the new bias, against its copy of iref (power bench).
- Cause: MN0 sits at Vds = Vgs while its copy MNr sat at e, 0.40 to 0.71 V over the corners; channel
  length modulation made the difference. L of 4 to 8 um alone did not remove it.
- Fix: cascodes MNc0 and MNc at a common gate vc (a narrow diode at 10 uA), so that MN0 and MNr both
  see about 0.2 V; 0.17 V or more across each at every corner (operating points).

## Function bench: the gain was read before the bias settled (R21)
- Seen: the design review: at ss_cold the supply current was 4.8 % low at the tone's start.
- Cause: the mirror node's filter, 50 kOhm into Cnb with M1's gate and Cblk behind Rfeed, made a
  0.33 us time constant, and A1's slew on the bias network's 7.5 pF added to it.
- Fix: Rf 5 kOhm (still 16 MHz with Cnb) and A1's tail at 40 uA; the function bench prints the turn-on
  time to 1 % of the supply current (806 to 1232 ns over the corners, schematic; own row
  function_settled, at most 1800 ns) and reads the gain after it.

## Power-down drew 1.15 uA at ff, 1.32 V, 85 C (R18)
- Seen: pins bench at ff, 1.32 V, 85 C with every test-mode leg gated by en (schematic): 1.15 uA from
  vdd, against the specification's 1 uA; a 16 um tail copy (MNt) leaked 0.2 uA of it.
- Cause: the wide mirrors (the replica, its references, M1) leak at Vgs of zero at that corner.
- Fix: vcg to vss in power-down turns M2, MB2 and MB3 off, which stacks off M1's, MB1's and MNr's
  leakage; MPoff holds A1's tail mirror off; MNt narrowed to 4 um. 0.47 to 0.56 uA over the tm and
  tap states at that corner (pins bench, schematic; the crossings record has the same corner, fast_hot_high).

## Injection switch: a dead zone in the transmission gate (R23)
- Seen: dc sweep of the on-resistance at ss_cold, 1.08 V, gates at the rails (40 um NMOS with 80 um
  PMOS): 1.8 kOhm at 0.55 V of channel voltage against 21 ohm at 0.05 V.
- Cause: at 1.08 V neither device is on at mid-rail.
- Fix: the channel at a quarter of vdd, the NMOS's gate bootstrapped through Rg so that its vgs holds
  over the cycle, the PMOS 20 um (40 and 80 um compressed the injection more through their well
  junctions: 0.031 and 0.037 dB against 0.020 dB, input-tap transient). The PMOS carries 7 to 9 % of
  the conductance at the upper level's peaks (schematic run with device probes, four corners).

## Drawn core: the benches' probes found no net (R24)
- Seen: the first extraction of the drawn core named the detector's inner nodes by the extractor's
  own numbers; the testmode bench's probes on the follower's gate and the tap nodes named nets that
  the extracted netlist did not hold.
- Cause: a probe path is rewritten only for nets that the layout labels in its top cell; the labels
  were in the detector's subcell.
- Fix: layout/core.py draws a short copy of each probed node's metal in the top cell with its label
  (xdet/fg, xdet/vb, xdet/seli, xdet/selo, xbias/y); LVS matches, and the extracted netlist names them.

## Extracted sign-off: 27 minutes on 8 cores (R28)
- Seen: the first whole `signoff run signoff/dawlet.toml` on the reduced extraction (2026-12-25):
  spec 1324 s, faults 296 s; one testmode run alone at tt took 143 s (ngspice statistics: 140 s of
  173 s in device loading, 111,882 time points), against about 72 s before the repairs.
- Cause: the test path gained devices in the repairs (weak pulls, en gating, the transmission gate and
  its gates, the bias amplifier): 71 PSP devices in the core against 46, each evaluated at every
  Newton step of two 1070-cycle transients; 68 testmode runs (4 corners, 16 samples at tt for the
  locked row, 48 for testmode_mismatch_corners). The reduced extraction is not the cause: it holds as
  many devices as the schematic (71 against 69). The full extraction, 366 fingers, is slower still.
  KLU in place of Sparse 1.3 took 345 s for the same run; a higher Newton limit (itl4) changed no count.
- Fix: the testmode bench's largest step 10 -> 20 ps (20 points a cycle): 122 s for the run alone,
  readings 0.02 to 0.2 % and the gain 0.013 dB from the 10 ps figures at tt (hand runs on the
  extracted core); with eight runs at once the spec phase hardly moved (1315 s), so this helps a
  machine with fewer cores most. The row testmode_isolation reads a short bench of its own
  (benches/isolation.sp: the AC run that closed the testmode bench, moved to a deck of its own; the
  same figures at every corner), so the layout fault aimed at it reruns four AC runs: the fault phase fell from 282 s to
  13 s, the whole run from 26 min 10 s to 22 min 9 s (170 min of CPU). The number of samples and
  the settling time are unchanged.

## Spiral models: the skin ladder's inductance change to infinite frequency (R14), unmet
- Seen: tests/test_spiral.py (xfail, a listed miss): the ladder's inductance falls from DC to infinite
  frequency by 1.46 times the trace's internal inductance (mu0 t/3 a square, tt), where design review
  R14 bounds it by 1 time. The change from DC to 2.44 GHz is within the bound, and L over 0.5 to 1 GHz
  reads within 2 % of the generator's (both tests pass).
- Cause: any passive R-L one-port obeys dR(omega0) <= omega0 (L(0) - L(inf)) / 2; with the R_AC formula
  (2.02 R_DC at 2.44 GHz) that puts the least possible change at 1.16 times the internal inductance,
  over the bound, whatever the ladder.
- Attempts recorded: one, the ladder as built (1.46 times; within 1.3 times of the passive minimum, the
  test ladder_change_to_infinity_is_near_the_passive_minimum). No further ladder was tried: the bound
  cannot be met with the formula, only approached to 1.16 times. It stands in signoff/pending
  (spiral_ladder_l_inf) with that figure; meeting it needs a different R_AC law, not a different ladder.

## CI: a fault's build failed in the kit's PCell library (FileNotFoundError on /tmp/bondpad_code_pre.py)
- Seen: the CI run of 74bfb58 (exit 2, 1237 s): the fault rfout_over_input_tap's build, `make -B gds
  extracted` in signoff's copy, stopped in KLayout while loading the kit's PCell library, so the fault
  was no catch and the run failed. Reproduced here: four copies running `make -B gds` at once, five
  rounds, one build failed the same way.
- Cause: the kit's library (sg13g2_pycell_lib) writes each pre-processed module to the temporary folder
  under a fixed name and removes it after loading; signoff builds the three faults in parallel copies,
  and one KLayout removed the file another was loading.
- Fix: the Makefile gives each KLayout run a temporary folder of its own under build/gds/ (TMPDIR).
  The same test, four copies at once for eight rounds (32 builds), failed none.

## Model bench: the blocks joined gave S21 0.30 dB above the macro's
- Seen: the first run of model/fit.py at tt (signoff sim, 2026-12-25): the core's, spirals' and pads' Y
  matrices joined gave S21 13.13 dB and S11 -51 dB, against the whole macro's 12.83 and -39 dB.
- Cause: the core's block run held its RF ports at ideal DC levels (src at 0 V, drn and vdd at 1.2 V).
  In the macro src sits 8.4 mV up on Ls's 1.55 ohm of DC resistance and vdd 2.9 mV down on the bond
  wire, so M1 drew 6.05 mA in the block run against 5.77 mA in the macro.
- Fix: a DC run of the core with the spirals' DC resistances (read from their own run at 1 kHz), the
  ports' 50 ohm and the bond wire sets each port's level for the Y run; the blocks then join to
  12.828011 dB against the macro's 12.828011 dB at tt.

## Model: the model's transient stopped at a tone's start (timestep too small)
- Seen: the model's compression run at tt: "Timestep too small ... trouble with node
  ndut#implicit_equation_0" where the first level starts.
- Cause: the transfer's quadrature part, ddt(V(rfin)), sat inside tanh(); OpenVAF made it an implicit
  equation, and with an inductive input (b > 0, written then as an integrator of unit scale) the solver
  could not follow the tone's slope step.
- Fix: the quadrature part on a node of its own, V(quad) = (b21/w0) dV(rfin)/dt, a linear equation, and
  each inductive branch's equation written in volts (L dI/dt = V).

## Model: false compression from the trapezoidal rule
- Seen: the model at -9 dBm read 11.52 dB of gain with a 5 ps step and 10.52 dB with 1 ps (hand runs of
  2026-12-25); its tanh, fitted to compress by 1 dB at -10.30 dBm, gave its 1 dB point at -10.8 to
  -11.2 dBm, with a ragged curve.
- Cause: the trapezoidal rule rings, undamped, on a differentiated node (quad) after each level's
  switch-on; the ringing entered tanh() with the signal and compressed it.
- Fix: the model's runs use Gear's method: 11.97 and 11.52 dB at -11 and -9 dBm with either step, as
  the tanh's describing function gives, and the model's 1 dB point at -10.27 dBm against the stage's
  -10.30. The model's levels are held 200 cycles, since its inductive input port carries a DC share of
  each switch-on that decays in about 7 ns.

## Model bench: the stage's 1 dB point read 0.7 dB high with a 20 ps step
- Seen: the model bench's stage sweep at tt (extracted core, hand runs of 2026-12-25) put the 1 dB point
  at -10.31 dBm with a 20 ps largest step, -10.88 with 10 ps and -11.03 with 5 ps, and with 20 ps
  showed a gain expansion of 0.06 dB at -16 dBm; the compression record (benches/compression.sp) had
  found the same on the schematic, 2.5 ps agreeing with 5 ps within 0.005 dB.
- Cause: Gear's method damps a 2.44 GHz tone in proportion to the step; at 20 points a cycle the damping
  differs between the small-signal level and the compressed ones, whose harmonics are sampled coarsely.
- Fix: the sweep's largest step is 5 ps (its run 192 s at tt against 157 s); the first whole sign-off
  run with the model (20 ps) is superseded by the release run after this fix.

## Model: the model's detector read 2 to 9 % low
- Seen: the model's own detector runs at tt (hand runs of 2026-12-25) read the output tap's steps 9 %
  under k v^2 and the input tap's 2 to 4 % under, with the fitted k from the same run.
- Cause: the model's runs had ngspice's default tolerances (reltol 1e-3) and a 20 ps step; the filter
  integrates 2 k v(t)^2, a 4.88 GHz wave, with about ten points a period.
- Fix: the model's runs at reltol 1e-5 with a 2 ps step on the detector: both taps within 0.1 % of k v^2.

## Testmode bench: the operating point found only by ngspice's transient fallback (R40)
- Seen: testmode at ss_cold on the reduced extraction, mismatch samples 1, 6, 9 and 15 of 16 (decks cut
  from the bench to their operating points, 2026-12-25): in test mode gmin and source stepping failed
  and ngspice fell back to a transient operating point. The review's run saw it in samples 2 and 13 of
  the output tap's transient. The schematic converged in every one of these samples.
- Cause: the bench's abstol of 1 fA. In test mode the extraction has nodes held only by leakage or by
  1e15 Ohm: the off tap's outer node, between its cmim and an open switch, and 23 resistor bodies that
  Magic's capacitance extraction leaves as nets of their own. Newton cannot settle their currents to
  1 fA. The solution exists: with 2000 iterations in place of 100, sample 1 converged directly.
- Tried: a 20 kOhm path from each tap's outer node to vss alone did not converge sample 1, nor did the
  bodies tied to ground alone. Both together did. The bodies are an artefact of the extraction, so the
  circuit was left as it is.
- Fix: abstol 0.1 pA in the testmode bench, still 1e-5 of the meter's 34 nA. Samples 1, 6, 9 and 15
  converge. At tt the gain error moved by 3e-5 dB and the readings by under 0.001 %.

## Rule bench: signoff leaves a command bench that reads no netlist unmeasured (R30)
- Seen: `signoff sim signoff/dawlet_core.toml rules --corner tt` gave "the command of bench rules never
  read $SIGNOFF_NETLIST, so its figures are not this circuit's", and both rows read "not measured".
- Cause: signoff expects a command bench to simulate the cell. A layout rule measured on the GDS has
  no netlist to read.
- Fix: the rows stay in signoff/dawlet_core.toml and in signoff/pending with a 'tool:' reason, and
  `make rules`, part of make test, fails the make on any violation.

## Extractor test failed on another BLAS kernel (R29)
- Seen: tests/test_extract.py compared the case generator's Touchstone files byte for byte. With
  OPENBLAS_CORETYPE=Prescott three of the eight files differ in their last digit.
- Cause: the generator's last printed digit follows the kernel that numpy picks.
- Fix: numbers compared within 1e-9 of their size, text lines exactly; pytest passes unset, with
  Haswell and with Prescott.

## make hid a missing Python package (R42)
- Seen: on a machine without numpy or scikit-rf, `make` printed "not measured" rows and exited 0.
- Cause: `signoff sim ... | tee` returns tee's status, and only .ci/run installed the packages.
- Fix: make installs requirements.txt on first use (build/python-deps.stamp), and the typical
  characterisation fails the make when a bench prints no value.

## Differential version: dawlet's stage at 3.7 mA a side lost the gain (D1)
- Seen: the review's estimate, checked by a DC sweep of M1 alone (tt, Vds 0.6 V, 3.3 um fingers at
  L 0.13 um; hand run of 2026-12-26):

  | fingers | current | density | Vgs | gm | omega_T against dawlet |
  |---|---|---|---|---|---|
  | 120 | 5.5 mA | 13.9 uA/um | 0.551 V | 63.9 mS | 1 |
  | 120 | 3.7 mA | 9.3 uA/um | 0.519 V | 48.3 mS | 0.76 |
  | 80 | 3.7 mA | 14.0 uA/um | 0.552 V | 42.9 mS | 1.01 |

- Cause: at 3.7 mA on 120 fingers the density falls, and gm with it, while Cgs stays.
- Fix: lna_stage takes its fingers as a parameter (ng1, default 120, so dawlet is drawn and extracted
  as before); the differential core uses 80 a side. The replica is unchanged: at the same Vgs each side
  draws 3.77 mA (power bench, tt). The first cut gives Sdd21 14.57 dB at ss_hot
  and 15.80 dB at tt (sparam at the four corners, schematic, 2026-12-26).

## Differential input match: Re Zdd 115 Ohm with dawlet's source spiral
- Seen: with spiral_ls on each side and Lg near 9.8 nH, the best Sdd11 at 2.44 GHz was -21.6 dB,
  Re Zdd about 115 Ohm (hand runs of the sparam deck, placeholder load, 2026-12-26).
- Cause: the larger gate spiral's series resistance (about 9 Ohm a side at 2.44 GHz) adds to
  omega_T Ls, which the smaller device leaves unchanged.
- Fix: a source spiral of its own, lsd (d 140 um, 0.90 nH at 2.44 GHz), with lgd retuned to d 306 um
  (8.87 nH): Sdd11 -35.7 dB at tt and -23.7 dB at ss_hot (sparam, schematic, 2026-12-26).

## Centre-tapped spiral: two sections a half made the model active
- Seen: a first model with two 2-pi sections a half and a full set of K elements between the four
  inductors gave a network that delivered power for n of 4 or more with narrow traces (the
  generator's checks, 2026-12-26).
- Cause: each skin section takes inductance off its main inductor (1.46 times the trace's internal
  inductance, the spiral_ladder_l_inf item), so a tightly coupled set of small main inductors has a
  coupling matrix that is not positive definite.
- Fix: one section a half with the tap as its middle node and one K between the halves; the
  generator refuses a geometry whose coupling would still make the matrix indefinite.

## Differential testmode: the output taps' first reading was 368 uV off
- Seen: benches/diff/testmode.sp at tt, 2026-12-26: the output taps' off reading moved by 366 uV
  between the first and the last window, and the test procedure refused the drift; the supply drew
  1.5 mA more in the first window than in the input taps' run.
- Cause: after a transient, the next analysis's operating point kept the coupled load's last state.
  An operating point printed after the input taps' transient had both drains at 1.2 mV and 1.2 V
  across one half of the load; the same point from a fresh start had the drains at 1.187 V.
- Fix: `reset` before each later transient, with the tolerances and the mode pins set again. The
  mismatch draws survive a reset (a two-device check with the kit's mismatch library: equal currents
  before and after). The single macro's bench has no coupled inductors and is unchanged.

## Differential detector: the pair rectified the common mode
- Seen: in the detector's own harness (build/, 2026-12-26) a pair with a 1.1 mA tail gave a
  common-mode step of 0.089 of the differential one.
- Cause: the common source follows the common mode only while the pair's gm is large against the
  filter resistor's load; with a smaller tail the source lags and the pair rectifies.
- Fix: tails of 0.7 mA (the pair and its reference, from nbias at M1's density) and a 0.41 kOhm filter
  resistor. The four corners give cm_step_ratio 0.089 to 0.107 with vssls through 0.5 nH (testmode,
  schematic, 2026-12-26). Test mode draws about 1.45 mA, against the single detector's 0.39 mA; the
  power row is in amplifier mode.

## Differential package: the common mode's mu fell to -1.03 near 0.45 GHz
- Seen: the package bench of dawlet_diff (sparam in a package, vss and vssls each through lvss, the
  supply through lsup; 2026-12-26): mu of the common mode -0.92 to -1.03 at 0.42 to 0.58 GHz with lvss
  0.5 nH and lsup 1 or 2 nH, at every corner; the differential mode stayed at 1.04 or more.
- Cause: the two stages' decoupling (65 pF, a third of it damped) rings with the supply and ground
  wires near 0.45 GHz, and the pair's common-mode current closes the loop through vss's wire. With vss
  bonded straight to the board, or vssls's wire alone at 0.5 nH, mu held.
- Fix: lna_damp, four more damped branches (5.4 pF each, 38 Ohm rppd: about 10 Ohm across 21.6 pF,
  sqrt(L/C) of the ring) in the differential core; lna_stage, shared with dawlet, is unchanged. A
  hand run with an ideal 20 pF and 5 Ohm did not damp it, 10 Ohm did. mu is 1.04 or more over the
  whole grid at the four corners.

## Test mode: the detector's own noise decides a single reading (both macros)
- Seen: the testmode bench's new .noise densities of vdet - vdetref at the test-mode operating point,
  weighted by the tester's reading (testproc --noise), gave the gain's rms error as 2.47 dB (tt),
  2.31 (ss_hot), 1.52 (ss_cold) and 2.73 dB (ff_cold) on dawlet's extracted core, the input tap's upper
  step's rms 35 to 63 % of the step; dawlet_diff's schematic 0.75 to 1.35 dB (17 to 31 %). The noisy
  check (tools/noisycheck.py, the gate resistors' thermal noise put in, one fixed seed a corner) was
  refused at every corner on both macros: drift 10 to 27 uV against a 1 % bound of about 2 uV, the
  input tap's law 0.6 to 1.6 dB off (signoff sim of 2026-12-26, every corner, no mismatch samples).
- Cause: the follower gates are biased through 19.4 kOhm rppd whose thermal noise reaches the gates
  flat to about 27 MHz (a gate's only capacitance is Cc and its own), and the 40-cycle windows pass
  that band; the two gate resistors give 91 of the 97 uV rms a step carries at tt, the followers' and
  sinks' flicker most of the rest. The budget had no share for the detector's noise, and the drift
  bound came from the noiseless bench.
- Fix: both detectors' gate bias and sinks redrawn (next notes), and the tester's reading made longer
  and judged against its noise: 400-cycle windows read 1024 times, the laws' and the drift's bounds
  widened by 4 times the stated noise of the repeats read; dawlet's levels 1.6 dB higher (0.3 and 0.6 V
  peak EMF), for margin on its input tap's step.

## Test mode: a gate resistor small enough to be quiet loaded the RF (three attempts, then met)
- Seen (scratch .noise runs on the schematic, tt, the averaged step's rms for 400-cycle windows and 2
  repeats; the tap transfer fg/rfin at 2.44 GHz from .ac): 1. Rb and Rbr cut from 19.4 to 4 kOhm:
  55 uV from 97, fg/rfin 0.67 from 0.69, at 1 kOhm 0.56; the gate's RF source impedance, about 700 Ohm
  through the tap cap and two switches, sets the smallest resistor. 2. fg and the tap's inner node one
  node held at vb from fg, PMOS series switches: the same, 45 uV at 4 kOhm, the reference's gate noise
  gone. 3. The hold at the tap's outer end (ti1), where the source impedance is the tap cap's alone,
  through a 4u PMOS and 2 squares of rppd: 14 uV at unchanged transfer (0.68), the followers' own
  flicker now the largest share.
- Cause: the follower gate is a 0.3 pF node; any resistor on it brings kT/C, flat to 1/(2 pi R C),
  and a resistor that keeps that out of the reading's band loads the 2.44 GHz tone.
- Fix: attempt 3, with the reference follower's gate on vb directly and the sinks 13u/1u (their
  flicker under a quarter of the short sinks'). On the extracted core (signoff sim of 2026-12-26): one
  repeat's step carries 15.7 to 22.5 uV rms, the tester's reading 0.6 to 0.8 uV; the gain's rms error
  0.012 to 0.015 dB; isolation 75.4 dB or more. lna_detector_diff takes the same scheme (its own notes
  below): 8.4 to 11.8 uV for two repeats against 20.9 to 27.0 uV (schematic, every corner).

## Test mode: the new taps' first cut lost 15 dB of isolation and doubled the power-down leakage
- Seen (schematic, isolation bench): 58 dB at tt and 53 dB at ff_cold against 75 and 69 dB before; at
  ff, 1.32 V, 85 C the power-down current rose from 0.57 to 1.45 uA.
- Cause: the drain filter vdf, widened to 137 Ohm for a four-times reference follower, let vdd's RF reach
  the gate through Cgd; the off tap's wider PMOS switch gates coupled its RF onto an 0.1 pF select line
  and through the inner switch into fg; in power-down the followers' gates sat at vdd over off sinks.
- Fix: one reference follower of the detector's size on the old 550-Ohm vdf; select lines RF-grounded
  by 1 pF; vb switched by tonb and pulled to vss, fg pulled to vss out of test mode. Isolation 76.0
  (tt) to 68.6 dB (ff_cold) on the schematic, power-down 0.60 uA at ff, 1.32 V, 85 C.

## Test mode: the layout fault no longer broke isolation
- Seen: the rebased rfout_over_input_tap patch (rfout's route beside the input tap) gave 66.2 to 69.8 dB
  on the extracted core, over the row's 60 dB.
- Cause: the redrawn taps shield fg with grounded Metal4, and rfout's TopMetal2 route lies high above
  the taps: 0.12 fF into the tap nodes.
- Fix: the planted slip is now a mirroring error in layout/detector.py (rfout's pin landing drawn from
  the input tap's plate edge, over both taps' switches): 0.34 fF into ti1, isolation 51.7 to 52.8 dB.

## Test mode: the amplifier-mode operating point fell back on five ss_cold samples
- Seen: CI's sign-off runs of 2026-12-26 (f0b7727) noted that the testmode bench's amplifier-mode
  operating point converged only by ngspice's transient fallback in dawlet's ss_cold samples 3 and 9
  and dawlet_diff's samples 4, 12 and 16, with a singular matrix at lna_inject's vch or its resistor
  chain; the redrawn detector's devices had moved the mismatch draws.
- Cause: the amplifier-mode S-parameters ran at the transients' tolerances (reltol 1e-6, abstol
  0.1 pA), where gmin stepping failed at these draws.
- Fix: the S-parameter run at the sparam bench's tolerances (reltol 1e-4), the transients' set after
  it. The five decks, amplifier mode alone, then converge by gmin stepping and give S21 (Sdd21)
  within 0.001 dB and S11 (Sdd11) within 0.08 dB of the fallback's figures (hand runs, 2026-12-26).
  The testmode bench at ss_cold with 9 samples (dawlet) and 16 (dawlet_diff) then ran with no
  fallback, and dawlet's samples 3 and 9 read gain errors within 0.0002 dB of CI's (signoff sim of
  2026-12-26).

## make: characterise failed on the package benches
- Seen: `make characterise` of 2026-12-26 ran every bench and exited 1: "package gave no value at tt",
  for both macros, though both package runs had printed their figures.
- Cause: the check looked for "package tt: " and a grid bench tags each line with its point after the
  corner ("package tt lsup=0.3n lvss=0: "); CI's make test does not characterise, so nothing caught it.
- Fix: the check takes any tag after the corner; the same run's output then passes it.

## Differential detector: a PMOS hold at the tap rectified its RF
- Seen: lna_detector's hold (PMOS at the tap's outer end, 2-square rppd to vb): cm_step_ratio -0.061
  and an input-tap step of 152 uV at tt (short transients of the testmode set-up, 2026-12-26).
- Cause: the hold's channel, in triode with the tap's whole RF on one terminal, draws a DC current in
  v^2; the gates have no other DC path, so they settle lower and cs follows them down.
- Fix: the hold is a 1.2 kOhm rppd at the tap and the PMOS at vb's end, which sees a fifth of the RF:
  cm_step_ratio 0.105 at tt (0.080 to 0.151 over the corners).

## Differential detector: a hold on the gate cost a quarter of the transfer
- Seen: a 0.65 kOhm rppd from vb to each gate: tap-to-gate transfer 0.43, against 0.57 with the same
  hold at the tap's outer end (AC at tt, 2026-12-26).
- Cause: the hold's RF current runs through both series switches (0.25 kOhm each), a divider with it.
- Fix: the hold at the tap's outer end. The switches then carry the hold's noise: 3.8 of 10.1 uV at tt.

## Differential detector: small tails broke the settling
- Seen: 0.36 mA tails (L 1 um): tau 11.8 ns and settle_taus 10.4 at tt (testmode, 2026-12-26), with
  less current and more tau still to come at ss_hot.
- Cause: cs's 1/(2 gm) adds to Rf against the meter's 20 pF, and the long tails lose 17 % at 85 C.
- Fix: 0.61 mA tails (0.51 to 0.88 mA over the corners) and Rf 0.36 kOhm: tau 9.1 to 11.6 ns,
  settle_taus 10.6 or more.

## Differential detector: vb at vdd took the pair's Vds margin
- Seen: gates at vdd with Rdf at 160 Ohm: the pair's Vds - Vdsat at ff_cold 0.21 V, against 0.46 V
  with vb at 0.8 vdd (operating points, 2026-12-26).
- Cause: the pair's Vds is now its Vgs less Rdf's drop; the old divider gave it 0.2 vdd more and took
  that from the tails.
- Fix: Rdf 85 Ohm into 4.9 pF, the same 0.4 ns: 0.31 V at ff_cold, and the tails' margin at ss_cold
  rose from 0.08 to 0.14 V.

## Sizing records moved out of the block files

Reasons and figures that the circuit, bench and layout files carried as history, kept here when the
files were cut to labels. Each names its run; "2026-12-25" runs are hand runs or benches on the schematic
unless the extracted core is named.

- circuit/lna_stage.sp: Rd 2 kOhm was tried against the chosen 1.5 kOhm on the extracted stage: 0.2 dB more S21, but |S11| at ff_cold 0.069; 1 kOhm gave 0.4 dB less S21 (runs of 2026-12-25).
- circuit/lna_stage.sp: the decoupling's damped branches: with them, package mu 1.045 at 0.89 GHz, and 0.07 dB of S21 lost with the ideal ground (runs of 2026-12-25; the package note has the same figures).
- circuit/lna_stage.sp: M1's sizing rationale as it stood: 396 um at 5.5 mA (14 uA/um); wT Ls = 50 ohm asked for Ls about 0.95 nH (the first cut; Ls is 1.11 nH since the extracted-stage retune); W sets Ct about 0.6 pF; the match Re Zin = gm Ls/Ct plus the series R of Lg, Ls and the gate, Ct resonated by Lg + Ls (about 8 nH).
- circuit/lna_pdsw.sp: with vcg left at vdd in power-down, M1's leakage alone was 0.88 uA at ff, 1.32 V, 85 C.
- circuit/lna_pdsw.sp (and the weak pulls in lna_detector.sp): the 0.15 um by 60 um pull-downs draw 0.23 uA (ss, 85 C, 1.08 V) to 0.69 uA (ff, -40 C, 1.32 V) from a driver holding the pin high (dc runs of 2026-12-25).
- circuit/lna_bias.sp: the replica's finger count: with MB1 at 2 fingers and MB3 at 1, M1's current spread 8.8 % (one sigma, 16 samples at tt); with 4 and 2 fingers 6.8 %, where the first cut's diode spread 5.6 % (power bench).
- circuit/lna_bias.sp: the loop's unity-gain frequency, 6.4 to 12.6 MHz over the four corners (ac, a voltage source between d and MPb's gate, gain on A1's differential input; schematic, 2026-12-25); the other poles (d: gm(MB2) against the pair's gate and MB1's drain; m) lie near 0.5 GHz. The bias bench's 10 % step of iref shows no overshoot.
- circuit/lna_bias.sp: A1's systematic offset d - e, -0.2 to 1.7 mV over the corners (-2.3 to +0.3 % of the replica's current); M1 draws 5.13 to 5.69 mA over the four corners, where the first cut's supply (M1 and a 20 uA follower) drew 5.10 to 5.68 mA (power bench, schematic).
- circuit/lna_bias.sp: the pin at 0.40 to 0.48 V, 0.60 V or more under vdd at every corner (bias bench); A1's input common mode 0.40 to 0.71 V, the PMOS pair's Vsg about 0.45 V at 20 uA and its tail's 0.12 to 0.15 V fitting under the 0.60 to 0.68 V of Vgs(M2) at every corner; vc 0.51 to 0.63 V, putting f0 and f 0.17 to 0.25 V up (operating points at the four corners).
- circuit/lna_bias.sp: MNt: a 16 um copy leaked 0.2 uA in power-down at ff, 1.32 V, 85 C (the power-down note has it); the wide mirrors leaked 1.15 uA from vdd in all at that corner before vcg went to vss (pins bench).
- circuit/lna_bias.sp: A1's 40 uA tail slews the bias network (Cy, Cnb and, through Rfeed, M1's gate with Cblk: about 7.5 pF to 0.55 V) in about 0.1 us at turn-on.
- circuit/lna_inject.sp: the injected level moves 0.007 to 0.023 dB from the lower to the upper test level over the four corners (testmode bench, schematic; the switch's 25 to 80 ohm in series with the coupler's 0.67 kOhm, second order in R/X).
- circuit/lna_inject.sp: the bootstrapped NMOS gate follows 0.95 of na's swing at tt (AC run; Rg about 20 kOhm against the switch's 70 fF of gate capacitance); at the upper level (about 0.43 V peak on na) the channel swings from about -0.15 to +0.7 V; a channel at vss kept the PMOS off (0.1 % of the conductance at the peaks).
- circuit/lna_inject.sp: the NMOS switch reads 23 to 36 ohm over the cycle at tt, up to 80 ohm at the positive peaks at ss_cold; the coupler couples 0.033 at tt from tin, DC block and switch in series.
- circuit/lna_detector.sp: measured on 2026-12-25 (testmode bench and hand runs at tt): the taps' transfers to the follower's gate 0.676 and 0.679, 73 dB from rfout to the gate with the input tap chosen (the detector note has these), time constant 10.7 ns at tt and 9.8 ns at ff_cold; test mode draws about 0.39 mA (two followers at 0.18 mA and the divider, tt).
- circuit/lna_detector.sp: a select line held high through a PMOS from the core's vdd carried -10 dB of rfin onto the switches' gates (seen on 2026-12-25); the follower's 8 fF of Cgd put -20 dB of rfin onto its gate with the output tap chosen until its drain moved to vdf; Rdf (about 0.6 kOhm, 0.2 V at 0.35 mA; 0.6 V of Vds left at ss_cold) into Cdf (2.4 pF, 27 ohm) takes 27 dB off, and the gate's leak from vdd falls to -50 dB of rfin.
- circuit/lna_detector.sp: the follower (24 um in 4 fingers at L 0.13 um, about 180 uA) keeps its detected shift per v^2 (about 1.9 /V) within 2 % from 10 to 80 mV of gate swing (lone follower, transient sweep, 2026-12-25); L 0.26 um gave the same law with twice the gate capacitance.
- circuit/lna_detector.sp: vb at 0.73 vdd left the sink's drain at 0.19 V at ss_cold, 1.08 V, too close to its 0.16 V of saturation; at 0.8 vdd it sits at 0.28 V, with the follower's Vds above 0.5 V at every corner.
- benches/supply.inc: the bench's reference (160 um by 4 um PMOS pair) delivers 99.9 to 100.9 uA into the pin's 0.40 to 0.48 V at the four corners (power bench, iref_ua).
- benches/bias.sp: the step comes at 2 us since the function bench's turn_on_ns is 1.3 us or less; the 0.3 us windows end 1.2 us after the step, some 8 time constants of the slowest part (Rfeed into M1's gate and Cblk).
- benches/compression.sp: hold time: a hand run held -5 dBm for 500 ns (gain moved 0.04 dB in all, under 0.005 dB after 300 ns); held 600 ns, every level's gain moved 0.002 dB or less and p1db_in_dbm 0.005 dB (runs of 2026-12-25 at tt, schematic: settle_db 0.0019 at 300 ns, 0.0004 at 600 ns).
- benches/compression.sp: levels: a hand run of 2026-12-25 at tt gave 1.1 dB of compression at -10 dBm and 3.4 dB at -5 dBm.
- benches/compression.sp: step: with a 5 ps largest step (82 points a cycle), against 2.5 ps every level's gain moves 0.005 dB or less, and the lowest level's, 13.291 dB, is S21 at 2.44 GHz (13.292 dB, sparam on the schematic); 10 ps reads 0.024 dB low in a fifth less time, 20 ps 0.16 dB low with a false expansion (hand runs of 2026-12-25 at tt, 40 ns holds).
- benches/function.sp: at 2 us the supply current is within 0.03 % of its final value (runs of 2026-12-25); trtol=1 with a 100 ps largest step reads 13.70 dB at tt against 13.60 dB with trtol 7 and 20 ps, and 13.48 dB at 5 ps over a shorter settling.
- benches/testmode.sp: the comment on ainj said the input tap's upper step was "170 uV or more at every corner"; the sign-off run gives 137 uV at ff_cold, the lowest of the four corners, and ff devices with bcs passives at 85 C give about 105 uV, against the test procedure's floor of 100 uV (the note "Detector: input-tap step under 100 uV" still quotes 170 to 319 uV). The output tap's gate swing is about 55 mV at the upper level at tt.
- benches/testmode.sp: step and tolerance history: against trtol 7 (and a 5 ps limit) a 10 ps limit moved the readings by under 0.5 % and the gain by 0.01 dB at tt in half the time; 20 ps against 10 ps on the extracted core at tt moves the readings by 0.02 to 0.2 % and the gain by 0.013 dB in 15 % less time (hand runs of 2026-12-25; the R28 note has these).
- benches/isolation.sp: why a deck of its own rather than the testmode bench's last run (the R28 note has it): the row testmode_isolation and the layout fault aimed at it rerun in seconds.
- benches/power.sp: the function bench's turn_on_ns was quoted there as 1.24 us or less at every corner, the function bench as 1.3 us or less.
- layout/kit.py (Mos.strip_vias): via strips are only 0.21 um wide because 0.26 um strips gave M1 68 fF from source to drain in extraction.
- layout/stage.py: the source bus (4 um high, Metal1 to TopMetal2, 62 um long, exit from its middle) is short and wide for the extracted stage's match (R26).
- layout/detector.py: the grounded Metal4 shields over tsum and over fg's riser and bus came with R26.
- layout/blocks.py: Rch1 (115 um) is drawn as three rppd of a third each in series: LVS merges series resistors, and one body would stand three times taller than the bank.

## CI: about 4.5 hours on 2 cores against the 120 minutes allowed (unmet)
- Seen: .ci/run on a clean clone of 2ca96e2 (2026-12-26): 80 min 38 s and 544 min of CPU on 8
  cores, so about 4.5 hours on 2; on 51323d7 (2026-12-27) 106 min 51 s on 8 cores, same figures.
  No run on 2 cores was made.
- Cause: the two testmode benches (68 runs each: two tap transients, in dawlet_diff a common-mode
  one too, each with its reading-noise analysis) take most of the CPU; the reading-noise rows of the
  test-mode repair added about a third (405 min of CPU on 1ececdb).
- Attempts recorded: one, R28's (20 ps largest step, the isolation AC run in a deck of its own), which
  cut the time on 8 cores; none aimed at 2 cores. It stands in signoff/pending (ci_two_cores).
