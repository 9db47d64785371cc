# Dawlet: the design review's findings and the runs that show them

One row per finding of the design review of the plan (R1 to R12), and one per case of the second
review (the issue "Cases from a second review of the plan"). Each names the test or run of this
project that shows how the finding stands. Figures are from the schematic (the five blocks as
transistors with estimated wire loads, spirals and pads as 2-pi models); "signoff sim" runs are
`signoff sim signoff/dawlet.toml BENCH --corner C` of 2026-12-25,
and "signoff run" is the whole `signoff run signoff/dawlet.toml` of 2026-12-25 behind the README's table of results
(verdict OPEN: the model row is pending).
Nothing here comes from an extracted layout or the model: neither is built yet.

| id | finding (short) | test or run that shows it | state |
|---|---|---|---|
| R1 | test mode reads S21/(1+S11): abs(S11) under 0.07 (-23 dB) at 2.44 GHz at every corner | sparam prints s11_db at 2.44 GHz (signoff run): tt -36.4 dB, ss_hot -24.3, ss_cold -29.0, ff_cold -30.0 dB; testmode prints match_term_db (-0.007 dB at tt); the testmode row, gain_error_db 0.04 to 0.16 dB | met at every corner on the schematic, ss_hot with 1.3 dB to spare |
| R2 | tap isolation 60 dB or more from rfout to the follower's gate | testmode prints isolation_db (rfout driven alone, input tap chosen, rfin shorted); own row testmode_isolation (min 60 dB): 68.4 dB at ff_cold to 76.1 dB at ss_hot (signoff run) | met at every corner; the amplifier's own reverse transmission is left out of this figure (rfin shorted) |
| R3 | the follower must detect, the input-tap step must clear the simulator's tolerance | own row testmode_step on the input tap's upper step (min 100 uV): 170 uV at ff_cold to 319 uV at ss_cold; smallest step 54 uV at tt (the input tap's lower level); source bypassed by 1.95 pF, reference follower on vdetref, reltol 1e-6 (signoff run); tools/testproc.py refuses a step under its floor (tests/test_testproc.py, too-small step) | met at every corner |
| R4 | spiral models must follow the corner's sheet resistance and temperature | inductors bench at every corner (signoff run, stretch rows lg_q, ld_q, ls_q): Lg Q 8.11 at ss_hot to 13.77 at ff_cold (10.37 at tt, signoff sim by the helper); `make substrate` at tt, before the test path's final cut: 37.5 ohm cm Lg Q 9.85, S21 13.56 dB, NF 1.22 dB; 62.5 ohm cm Q 10.87, 13.71 dB, 1.09 dB | handled: the models read tm2_rsh, tm1_rsh and the temperature (tests/test_spiral.py checks R_DC at 27, 85 and -40 C) |
| R5 | an ideal supply hides the cascode-gate loop | every bench feeds vdd through 1 nH with 0.5 Ohm (benches/common.inc); sparam mu_min 1.043 to 1.053 over the four corners, function gain 12.5 to 14.4 dB (signoff run) | met on the schematic; decoupling 21.6 pF plus 10.8 pF damped, M2's gate through rppd-cmim; the core's vdd still carries about as much 2.44 GHz as rfin (AC probe at tt, helper's run), which the detector keeps out with its own filtered supplies |
| R6 | the degeneration loop is longer than Ls | each spiral model carries its leads (tools/geometry.toml, lead_a and lead_b); package bench (vss through 0.3 nH, stretch rows package_*, signoff run): S21 in band 11.2 dB (ss_hot) to 13.0 dB, S11 -9.9 dB (ff_cold) to -13.5 dB, mu 1.0016 (ff_cold) to 1.043 | handled in the models; the package run first showed mu -1.0 at 1 GHz, mended by damped decoupling (docs/design-notes.md); its mu at ff_cold (1.0016) and S11 margins are thin: the package's 0.3 nH adds to Ls (Re Zin about 64 Ohm at tt), left for the corners issue |
| R7 | test-mode transients would overrun CI | own rows testmode_tau (max 50 ns): 9.8 to 11.1 ns, and testmode_settle (min 10 time constants): 11.1 to 12.6 (signoff run); one testmode run about 72 s through signoff on one thread (signoff sim at tt); the whole `signoff run`, 84 testmode runs among them, took 10 min 18 s on 8 cores | met |
| R8 | the injection switch must sit at a defined DC level | own row testmode_injection (within 0.05 dB): 0.002 dB at ss_cold to 0.009 dB at ss_hot (signoff run); the switch is one NMOS with its channel held at vss (circuit/lna_inject.sp) | met; the specification names a transmission gate: open item inject_transmission_gate in signoff/pending |
| R9 | gain, compression and tap span must close | sparam s21_db 13.7 dB at tt, 12.7 to 14.5 dB over the corners (signoff run), set by Rd 1 kOhm across Ld (circuit/lna_stage.sp); testmode prints amp_compression_db, the amplifier's own at the upper test level (0.016 to 0.025 dB); p1db_in_dbm from the model | S21 met at every corner, under the architecture's 17 dB target; P1dB not measured: the model is not built (signoff/pending) |
| R10 | one law check across a 256:1 span | gain from the upper level; the law judged per tap, within 0.10 dB of 6.02 dB on the output tap and 0.50 dB on the input tap (tools/testproc.py); tests/test_testproc.py with tests/cases/testproc/: clean square law, compressed law, negative step, too-small step, missing reading, a garbled file, a law at its edge; law_out_db 6.010 and law_in_db 6.009 at tt (signoff run) | handled; pytest passes |
| R11 | ports that match the blocks' jobs | the netlists: lna_pdsw has g, the detector's sink is in lna_detector, mirrored from nbias and switched by tm (circuit/); power bench with tm=0: 6.69 mW at tt | as planned; read in the netlists, and the power row is met |
| R12 | the replica's drain voltage differs from M1's | lna_bias: MB2 replicates M2 with its gate at vdd, so MB1 sits at M1's drain voltage; power bench's supply current 5.22 mA ss_hot, 5.42 ss_cold, 5.48 tt, 5.72 ff_cold (signoff sim power at each corner); s11 row at every corner (signoff run) | M1's current moves 9 % over the corners; s11 met at every corner |
| 2nd review, case 1 | mismatch samples run at tt only while the testmode row covers every corner | own row testmode_mismatch_corners in signoff/dawlet.toml: the 16 fixed-seed samples at tt, ss_hot, ss_cold and ff_cold; worst 0.28 dB (ff_cold, sample 9) against 1.5 dB; the locked testmode_mismatch row (tt): worst 0.15 dB (signoff run) | held for the plan; met |
