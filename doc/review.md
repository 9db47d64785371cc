# Dawlet: the design review's findings and the runs that show them

One row per finding of the design review (R1 to R12 from the review of the plan, R13 to R23 from the
review of the first landing, R24 to R28 from the plan review of the drawn-core work) and one per case
of the second review. Each names the test or run of this project that shows how the finding stands.

The runs: "signoff run" is the whole `signoff run --release signoff/dawlet.toml` of 2026-12-25 behind
the README's table of results (verdict PASS); every one of its rows ran on the drawn core's extracted
netlist (Magic's capacitance extraction, reduced by tools/pex_reduce.py) with the spirals and pads as
2-pi models, except the inductors bench's rows, which run the spiral models alone, and the model
bench's, which are the Verilog-A model's, fitted from block runs on that netlist. "core run" is
`signoff run --release signoff/dawlet_core.toml` of 2026-12-25 (DRC, LVS, the LEF abstract and
core_s21 on the full extraction; PASS). "signoff sim" runs name their bench, corner and netlist. A
figure marked "schematic" comes from a run before the core was drawn (the five blocks as transistors,
the spirals and pads as 2-pi models), or from the compression record (`make compression`), named
with it.

| id | finding (short) | test or run that shows it | state |
|---|---|---|---|
| R1 | test mode reads S21/(1+S11): abs(S11) under 0.07 (-23.1 dB) at 2.44 GHz at every corner | sparam prints s11_db at 2.44 GHz (signoff run, extracted): tt -39.4 dB, ss_hot -26.9, ss_cold -31.0, ff_cold -23.8 dB; the testmode row, gain error 0.048 (ss_hot) to 0.144 (ff_cold) dB | met at every corner on the extracted core, ff_cold with 0.7 dB to spare |
| R2 | tap isolation 60 dB or more from rfout to the follower's gate | the isolation bench (rfout driven alone, input tap chosen, rfin shorted: an AC run moved out of the testmode bench into a deck of its own) and the own row testmode_isolation (min 60 dB): 64.1 (ss_hot) to 69.5 (ff_cold) dB (signoff run, extracted; 68.4 to 76.1 dB on the schematic); the layout fault rfout_over_input_tap (rfout's route beside the input tap's inner node) reads 53.0 to 55.3 dB (signoff run's faults) | met at every corner on the extracted core; the amplifier's own reverse transmission is left out of this figure (rfin shorted) |
| R3 | the follower must detect, the input-tap step must clear the simulator's tolerance | own row testmode_step on the input tap's upper step (min 100 uV): 137 (ff_cold) to 255 (ss_cold) uV (signoff run, extracted); reltol 1e-6 in the testmode bench; tools/testproc.py refuses a step under its floor (tests/test_testproc.py) | met at every corner |
| R4 | spiral models must follow the corner's sheet resistance and temperature | inductors bench at every corner (signoff run, the spiral models alone; stretch rows lg_q, ld_q, ls_q): Lg Q 7.83 (ss_hot) to 13.8 (ff_cold), Ld Q 5.56 (ss_hot) to 11.9 (ff_cold), Ls Q 3.9 (ss_hot) to 8.76 (ff_cold); tests/test_spiral.py checks R_DC at 27, 85 and -40 C and R_AC at 2.44 GHz | handled; the Q stretch rows are missed at ss_hot (Lg, Ls) and below tt (Ld), as the README's table shows |
| R5 | an ideal supply hides the cascode-gate loop | every bench feeds vdd through 1 nH with 0.5 Ohm (benches/common.inc); sparam mu_min 1.043 (ss_hot) to 1.052 (ff_cold) over the four corners, function gain 11.5 (ss_hot) to 13.9 (ff_cold) dB (signoff run, extracted) | met on the extracted core |
| R6 | the degeneration loop is longer than Ls | each spiral model carries its leads (tools/geometry.toml); Ls returns through its own pad vssls (R16); package bench over the grid of R16 (signoff run, extracted): package_mu 1.04 (ss_cold lsup=0.5n lvss=0.5n) to 1.052 (ff_cold lsup=0.3n lvss=0); stretch rows package_s21 8.94 (ss_hot lsup=2n lvss=0.5n) to 13.9 (ff_cold lsup=2n lvss=0) dB (missed: 8.94 (ss_hot lsup=2n lvss=0.5n) dB; 5 of 48 points under 10 dB, all with vss through 0.5 nH: the four supply wires at ss_hot and 2 nH at tt) and package_s11 -30.2 (tt lsup=0.5n lvss=0) to -13.7 (ff_cold lsup=2n lvss=0.5n) dB | mu met over the grid; S21 with the longest package wiring is a stretch miss |
| R7 | test-mode transients would overrun CI | own rows testmode_tau (max 50 ns): 9.43 (ff_cold) to 10.7 (ss_hot) ns, and testmode_settle (min 10 time constants): 11.5 (ss_hot) to 13 (ff_cold) (signoff run, extracted); CI time: R28 | met |
| R8 | the injection switch must sit at a defined DC level | own row testmode_injection (within 0.05 dB): 0.00973 (ss_hot) to 0.0171 (ff_cold) dB (signoff run, extracted); the switch is now the transmission gate with its channel at a quarter of vdd (R23) | met |
| R9 | gain, compression and tap span must close | sparam s21_db 12.83 dB at tt, 11.5 (ss_hot) to 13.9 (ff_cold) dB across the band over the corners (signoff run, extracted), set by Rd 1.5 kOhm across Ld (circuit/lna_stage.sp); testmode prints amp_compression_db, the amplifier's own at the upper test level; stretch row p1db from the model (model bench, fitted on the extracted core): -13.0 (ff_cold), -11.0 (tt), -10.9 (ss_cold), -9.5 (ss_hot) dBm (signoff run), the stage's own sweep within 0.1 dB of each; the compression record at tt on the schematic (`make compression`, run of 2026-12-25): -10.40 dBm | S21 met at every corner, under the architecture's 17 dB target; P1dB above the architecture's -16 dBm target at every corner |
| R10 | one law check across a 256:1 span | gain from the upper level; the law judged per tap, within 0.10 dB of 6.02 dB on the output tap and 0.50 dB on the input tap (tools/testproc.py); tests/test_testproc.py with tests/cases/testproc/ (pytest) | handled; pytest passes |
| R11 | ports that match the blocks' jobs | the netlists (circuit/); the ports added since are listed in the README (vcg; en on lna_inject and lna_detector; vssls); power bench with tm=0: 7.05 mW at tt (signoff run, extracted) | as planned, with the README's listed changes |
| R12 | the replica's drain voltage differs from M1's | lna_bias: the amplifier A1 holds the replica MB1's drain at vdd - Vgs(M2) at M2's density (R27); the function bench's supply current after turn-on: tt 5.77, ss_hot 5.48, ss_cold 5.56, ff_cold 6.05 mA over the four corners (signoff run, extracted); s11 row at every corner | M1's current follows the replica; s11 met at every corner |
| 2nd review, case 1 | mismatch samples run at tt only while the testmode row covers every corner | own row testmode_mismatch_corners: the 16 fixed-seed samples at ss_hot, ss_cold and ff_cold (tt's samples are the locked testmode_mismatch row's, R28): worst 0.206 (ff_cold sample 7) dB; the locked testmode_mismatch row (tt): worst 0.139 (tt sample 16) dB (signoff run, extracted) | met |
| R13 | the noise figure is flattered: spiral resistors naming `temper` are noiseless | tools/spiral.py writes plain resistors with tc1/tc2; tests/test_spiral.py: no value names `temper`, and a model with such a resistor is caught by the noise check; own rows lg_noise, ls_noise, ld_noise (each model's one-port noise temperature over the circuit's, 0.99 to 1.01) and noise_reference (a lone resistor): 1.000 at every corner (signoff run); NF across the band 1.14 (ff_cold) to 2.39 (ss_hot) dB (signoff run, extracted); second method at tt: the total output noise over the source resistor's own contribution at 2.44 GHz, 1.7092 dB against the bench's 1.7092 dB (hand deck on the signoff run's tt netlist), with every spiral resistor among the noise sources | met; NF 1.73 dB at tt against 1.05 dB in the landed (flattered) run |
| R14 | the skin section inflates low-frequency L | tests/test_spiral.py: the extractor reads each generated model's L over 0.5 to 1 GHz within 2 % of the generator's, at every corner; Q at 2.44 GHz comes from R_AC; the ladder's change from DC to 2.44 GHz is under the trace's internal inductance | met, but for the change from DC to infinite frequency: a listed miss (xfail, 1.46 times the internal inductance where any passive R-L network that meets the R_AC formula needs 1.16 times), in signoff/pending as spiral_ladder_l_inf |
| R15 | the inductance formula is off for small spirals | tools/spiral.py takes L from Greenhouse's segment summation of the drawn geometry with leads and underpass; tests/test_spiral.py checks it against a partial-inductance sum written in the test and keeps Mohan's closed form as a cross-check; lg_l 6.53 (ss_hot) to 6.6 (ff_cold) nH at 2.44 GHz (signoff run, spiral models) | met |
| R16 | stability hangs on the supply bond wire | Ls returns through its own ground pad vssls (circuit/dawlet_offcore.sp); own binding row package_mu over the supply wire at 0.3, 0.5, 1 and 2 nH and vss through 0, 0.3 and 0.5 nH, every corner: 1.04 (ss_cold lsup=0.5n lvss=0.5n) to 1.052 (ff_cold lsup=0.3n lvss=0) (signoff run, extracted) | met |
| R17 | mu_min cannot see an interior dip | sparam and package print mu_inner, the lowest mu above 0.5 GHz, and its frequency: sparam mu_inner tt 1.0510 at 0.5 GHz, ss_hot 1.0486 at 0.5 GHz, ss_cold 1.0476 at 0.5 GHz, ff_cold 1.0550 at 0.5 GHz (signoff run, extracted); in the package grid the interior dips show, the lowest 1.040 at 0.89 GHz (ss_cold, 0.5 nH supply wire, vss through 0.5 nH), which sets package_mu | printed; with the benches' 1 nH supply and ideal ground mu is lowest at 0.5 GHz itself; the package grid's dips are judged by package_mu |
| R18 | power-down is not power-down in test mode | every test-mode leg gated by en; vcg to vss in power-down stacks M1's leakage off; own row power_down (the largest supply current with en low over the four tm, tap states): 0.0022 (ss_cold) to 0.0841 (ff_cold) uA (signoff run, extracted); recorded run at ff, 1.32 V, 85 C (signoff sim pins and power with that corner added in a scratch configuration, extracted core, 2026-12-25): 0.570 (tm, tap = 00), 0.527 (01), 0.525 (10), 0.483 uA (11); en let go 0.572 uA | met at every corner and at ff, 1.32 V, 85 C |
| R19 | floating mode pins have no state | weak pulls in lna_pdsw (en down) and lna_detector (tm down, tap down); pins bench, each pin let go in turn at every corner (signoff run, extracted): pin_en_open 0.011 (ss_cold) to 0.0925 (ff_cold) uA; pin_tm_open (the detector's gate bias) -0.000725 (ss_cold) to 0.0031 (ss_hot) mV; pin_tap_open_in 0.99993 (ss_hot) to 0.99999 (ss_cold) of vdd; pin_tap_open_out 3.77e-08 (ss_cold) to 3.61e-07 (ff_cold) | met at every corner |
| R20 | the reference pin needs more than the supply | iref into an NMOS diode folded by a PMOS-pair amplifier (circuit/lna_bias.sp); every bench feeds iref from vdd through a source with a real compliance (benches/common.inc); own row iref_headroom (at least 0.3 V): 0.602 (ss_hot) to 0.921 (ff_cold) V (signoff run, extracted) | met at every corner |
| R27 | the iref headroom repair fights the replica's drain tracking | the pin no longer carries the replica: MB1's drain is held at MB3's source (vdd - Vgs(M2)) by A1, and the pin sits at one Vgs of MN0 (0.40 to 0.48 V, bias bench, extracted); the locked row bias_loop, overshoot on a 10 % step of iref: 0.0012 (ff_cold) to 0.0178 (ss_hot) % (signoff run, extracted); loop gain 32 to 35 dB, phase margin 113 to 116 degrees (ac runs with the loop broken at MPb's gate, schematic) | met |
| R21 | the function row reads gain before the bias settles | the function bench prints turn_on_ns (to 1 % of the supply current from en's edge) and reads the gain from 2.08 us; own row function_settled (at most 1800 ns): 823 (ff_cold) to 1255 (ss_hot) ns (signoff run, extracted) | met at every corner |
| R22 | the measurement tools pass bad input as numbers | tests/test_testproc.py, test_extract.py, test_spiral.py and test_pad.py with tests/cases/ (drift, a reading in mV, UTF-16 and cp1252 files, non-finite and out-of-range values, non-S Touchstone, an unbounded Q): each refused with a message and a non-zero exit, or corrected within a stated bound (pytest, 127 passed, 1 listed miss) | met |
| R23 | the injection switch is not the specified one | lna_inject: a transmission gate (NMOS with a bootstrapped gate, PMOS 20 um) with its channel at a quarter of vdd; testmode_injection 0.00973 (ss_hot) to 0.0171 (ff_cold) dB (signoff run, extracted); the PMOS's share of the on-conductance at the upper level's peaks, 7 to 9 % over the four corners (schematic run with device probes, by the helper on the mode repairs, 2026-12-25) | met |
| R24 | probes of inner nets break on the extracted core | every bench instantiates dawlet_core (Xcore) at its top level beside dawlet_offcore (Xoff); the probed nets (xdet/fg, xdet/vb, xdet/seli, xdet/selo, xbias/y) are labelled on metal in the core's top cell (layout/core.py); every testmode run of the signoff run gave its figures; two samples (ss_cold 2 and 13) found the output-tap transient's operating point only by ngspice's transient fallback, and their off readings agree with the input tap's within 0.1 uV | met |
| R25 | the faults stop reaching what is simulated | every cparasitic removed from circuit/ with the switch to the extracted core; each circuit or layout fault rebuilds the GDS and the extraction (`make -B gds extracted`); the model fault rebuilds the spiral models (`make -B models`); the signoff run's faults: pdsw_enable_inverted fails s21_typ (-26.1 dB), bias_replica_one_finger fails power (12.34 mW), rfout_over_input_tap (layout/core.py; DRC and LVS pass on it) fails testmode_isolation (53.0 to 55.3 dB), ld_diameter_mistyped (Ld's diameter in tools/geometry.toml) fails model_s21, the model's own S21 (4.2 to 5.7 dB against 10) | met: four faults caught on the extracted core |
| R26 | extraction moves the input match and the tap isolation | lna_stage drawn and retuned on its extraction (Lg 315 um, Ls 160 um, Rd 1.5 kOhm: docs/design-notes.md); tsum and the follower's gate shielded, rfout routed away from the follower's axis; R1's and R2's figures above on the extracted core; core run: DRC and LVS pass, core_s21 12.72 (tt), 11.50 (ss_hot), 13.42 (ss_cold), 13.87 (ff_cold) dB on the full extraction | met |
| R28 | CI will not fit on extracted netlists | the macro's rows run on the reduced extraction (tools/pex_reduce.py: 366 fingers into 71 devices), checked against the full one at tt (signoff sim testmode, both netlists, 2026-12-25): gain error 0.07792 against 0.07792 dB, isolation 66.365 dB both, step 171.6 uV both, injection 0.0123 against 0.0109 dB, in about 2 min against 10 min; sparam S21 12.828 dB both; testmode_mismatch_corners leaves out tt; one testmode run 143 s alone at tt, 122 s with a 20 ps step (docs/design-notes.md); CI time in the README | met: the release run of signoff/dawlet.toml in 1276 s of rows and 11 s of faults on 8 cores, about 23 min for .ci/run with building and pytest; CPU time estimated at about 182 min (the drawn-core landing's measured 162 min plus the model bench), about 91 min on 2 cores (README); a fault aimed at the testmode bench would rerun 4 transients, so the isolation row reads its own short bench, and the model fault reads the model bench's small-signal half (model_two_port) |
