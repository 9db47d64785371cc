Dawlet design review
====================

We keep one row per finding of the design reviews: R1 to R12 from the review of the plan, the
second review's case, R13 to R23 from the review of the first landing, R24 to R28 from the review of
the drawn-core plan and R29 to R42 from the review of the drawn core and the model; T1 is the report
on the test mode's reading noise, its figures from signoff sim of 2026-12-26 on the old detector
(dawlet extracted, testmode bench with testproc --noise). D1 to D4 are from the review of the
differential plan.

Figures come from the release run of ``signoff run --release signoff/dawlet.toml`` of 2026-12-25 on
the extracted core (reduced extraction, spirals and pads as 2-pi models) unless the row names another
run. The test mode's rows (R1 to R3, R7, R8, the second review's case and R40) come from CI's
``signoff run signoff/dawlet.toml`` of 2026-12-26 on commit 2ca96e2, the detector as redrawn for T1,
and D1 to D4 from the same CI's ``signoff run signoff/dawlet_diff.toml`` on the differential core's
schematic (junction areas and estimated wire loads; the core is not drawn yet). "Spiral models" marks
the inductors bench on the models alone, "model" the Verilog-A model fitted on the extracted core,
"schematic" a run on the block netlists.

Severity: serious (a requirement or a row fails, or an integrator's ordinary case breaks), moderate
(a margin or a view is wrong), minor (form or cost).

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 28 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R1
     - Test mode reads S21/(1+S11); an S11 of -15 dB moves the reading by 1.7 dB
     - serious
     - Re Zin held at 50 Ohm, abs(S11) under 0.07 at 2.44 GHz at every corner
     - sparam s11_db: -24.0 dB worst (ff_cold); testmode row, 0.126 dB worst (ff_cold)
   * - R2
     - A 40 dB leak from rfout adds 0.6 dB to the input tap's reading
     - serious
     - Series-shunt-series switch per tap, tap wiring away from rfout, 60 dB from rfout to the
       follower's gate
     - own row testmode_isolation: 75.4 dB worst (ff_cold); layout fault rfout_over_input_tap
   * - R3
     - An unbypassed follower barely detects; the input tap's step sits under ngspice's tolerance
     - serious
     - Source bypass, gain from the upper level, reltol 1e-6, matched reference follower on vdetref
     - own row testmode_step: 158 uV worst (ff_cold); testproc refuses a step under its floor
       (pytest)
   * - R4
     - Spiral models frozen at the typical sheet resistance
     - serious
     - tm2_rsh and tm1_rsh in the locked corners, temperature through tc1/tc2
     - inductors bench at every corner; ``make substrate`` at 37.5 and 62.5 Ohm cm
   * - R5
     - An ideal supply hides the cascode-gate loop through the bond wire
     - serious
     - In-core decoupling, M2's gate through rppd-cmim, every bench's vdd through 1 nH
     - sparam mu_min 1.043 worst (ss_hot); function rows
   * - R6
     - The degeneration loop is longer than Ls (leads of 0.1 to 0.2 nH)
     - serious
     - Leads in each spiral model, Ls on its own ground pad vssls, package run
     - package bench rows (package_s21 is a stretch miss: 8.94 dB at ss_hot with 0.5 nH of vss)
   * - R7
     - Test-mode transients would overrun CI
     - moderate
     - Filter time constant 50 ns or less, each testmode run under 2 minutes
     - own rows testmode_tau (10.3 ns worst) and testmode_settle (11.9 time constants worst); CI time
       in the README
   * - R8
     - The injection switch passes a signal centred on 0 V and compresses
     - serious
     - Switch channel at a defined DC level, injection compression 0.05 dB or less
     - own row testmode_injection: 0.0166 dB worst (ff_cold)
   * - R9
     - Gain, compression and tap span do not close at Q 10
     - moderate
     - Drain load de-Q'd by an rppd, P1dB target -16 dBm
     - sparam s21_db; stretch row p1db from the model: -13.0 dBm worst (ff_cold)
   * - R10
     - One law check across a 256:1 span of steps
     - moderate
     - Gain from the upper level, the law judged per tap with stated tolerances
     - tests/test_testproc.py (pytest)
   * - R11
     - lna_pdsw had no g port; the detector leg in lna_bias had no enable
     - moderate
     - Ports added; the detector's sink lives in lna_detector, switched by en and tm
     - netlists; power row with tm=0
   * - R12
     - The replica's drain voltage differs from M1's
     - moderate
     - The replica held at M1's drain voltage by a loop
     - power and s11 rows at every corner
   * - second review, case 1
     - Mismatch samples at tt only while the test-mode row covers every corner
     - serious
     - The 16 samples run at every corner
     - own row testmode_mismatch_corners: 0.222 dB worst (ff_cold, sample 5)
   * - R13
     - Spiral resistors naming ``temper`` are noiseless, flattering the NF by 0.6 dB
     - serious
     - Plain resistors with tc1 and tc2
     - own rows lg_noise, ls_noise, ld_noise, noise_reference: 1.000 at every corner (spiral models);
       NF by a second method at tt (design notes)
   * - R14
     - The skin section inflates low-frequency L by 4 to 12 %
     - moderate
     - A ladder exact at DC and at 2.44 GHz
     - tests/test_spiral.py; the bound from DC to infinity is a listed miss (spiral_ladder_l_inf,
       1.46 times against 1)
   * - R15
     - Mohan's formula is 4 to 8 % high for small spirals
     - moderate
     - Greenhouse's segment summation of the drawn geometry, leads and underpass included
     - tests/test_spiral.py (a partial-inductance sum in the test)
   * - R16
     - A supply wire of 0.85 nH or less puts mu under 1 at ff_cold
     - serious
     - Ls returns through its own pad vssls; damped decoupling
     - own row package_mu over the supply and ground wires: 1.040 worst (ss_cold)
   * - R17
     - mu_min always sits at the sweep's 0.1 GHz edge and hides an interior dip
     - minor
     - mu_inner and its frequency printed
     - sparam and package benches
   * - R18
     - en=0 with tm=1 draws 25 to 38 uA
     - serious
     - Every test-mode leg gated by en; vcg to vss in power-down
     - own row power_down: 0.084 uA worst (ff_cold); 0.57 uA at ff, 1.32 V, 85 C (crossings record)
   * - R19
     - Floating mode pins have no state
     - serious
     - Weak pulls: en floats to power-down, tm and tap to amplifier mode and the input tap
     - pins bench, own rows pin_en_open, pin_tm_open, pin_tap_open_in, pin_tap_open_out
   * - R20
     - iref sits 1.42 V high at ss_cold, above a 1.08 V supply
     - serious
     - iref into an NMOS diode folded by a PMOS mirror; benches feed iref with a real compliance
     - own row iref_headroom: 0.602 V worst (ss_hot)
   * - R21
     - The function row reads gain before the bias settles at ss_cold
     - moderate
     - The tone starts at 2 us; turn-on printed
     - own row function_settled: 1255 ns worst (ss_hot)
   * - R22
     - The tools pass drift, wrong units, bad encodings and non-finite input as numbers
     - moderate
     - Every tool refuses or corrects within a stated bound, with a non-zero exit
     - pytest cases in tests/cases/
   * - R23
     - The injection switch is one NMOS where a transmission gate is specified
     - moderate
     - A transmission gate with its channel at a quarter of vdd
     - testmode_injection row
   * - R24
     - Probes of inner nets void every run on the extracted core
     - serious
     - Benches instantiate dawlet_core at their top level; probed nets labelled in the top cell
     - every bench runs on the extracted core in the release run
   * - R25
     - The planted faults stop reaching what is simulated
     - serious
     - Faults rebuild the GDS and extraction, or the spiral models
     - the faults check: four faults caught
   * - R26
     - Extraction adds 15 to 25 % to Ct and moves the match and the isolation
     - serious
     - lna_stage drawn and retuned on its extraction; tap nodes shielded
     - s11 and isolation rows on the extracted core; core_s21 in ``signoff run
       signoff/dawlet_core.toml``
   * - R27
     - The iref headroom repair fights the replica's drain tracking
     - serious
     - The loop reworked, the pin on one NMOS Vgs
     - locked row bias_loop: 0.018 % overshoot worst (ss_hot); iref_headroom
   * - R28
     - CI will not fit on extracted netlists
     - moderate
     - The macro's rows on a reduced extraction (fingers joined), checked against the full one at tt
     - .ci/run's wall and CPU time in the README; 120 minutes on 2 cores unmet (signoff/pending)
   * - R29
     - tests/test_extract.py compares generated numbers byte for byte, which follow the BLAS kernel
     - moderate
     - Numbers compared within 1e-9 of their size
     - pytest with OPENBLAS_CORETYPE unset, Haswell and Prescott (the byte compare failed under
       Prescott)
   * - R30
     - The two measured rules are not built; the kit's deck reads two wide lines side by side as clean
     - serious
     - layout/rules.py on the core's GDS, both-wide pairs included
     - ``make rules`` in make test (0 violations, LU.b worst 17.74 um); tests/test_rules.py; the rows
       in signoff/dawlet_core.toml are pending with a 'tool:' reason, since signoff leaves a command
       bench that reads no netlist unmeasured
   * - R31
     - The crossings run is missing
     - serious
     - ``make crossings`` and its record
     - doc/crossings.md
   * - R32
     - The review table is not the specified one
     - minor
     - This file; docs/ became doc/
     - this file
   * - R33
     - The files do not read as the Style asks (56 % comment lines, 6 % labels)
     - minor
     - Titles only, capital section labels, short reasons beside devices, history in the design notes
     - the before-stop measure of circuit/ and benches/ (README)
   * - R34
     - The model's band behaviour is wrong at the band edges and in compression; one comment claims
       S12 under -30 dB
     - moderate
     - The comment corrected (S12 -27 to -29 dB); the band and compression repairs are later work
     - none yet for the band edges and P3dB (later work, not built)
   * - R35
     - Split grounds thin mu, and vssls of 0.5 nH costs 2 dB of S21 at ss_hot
     - serious
     - Later work: the package grid with vss and vssls apart, the degeneration centred on a stated wire
     - not built yet
   * - R36
     - The tester's pin sequence is never simulated; a tap switch kicks the reading by 18 to 27 mV
     - moderate
     - Later work: one transient with the tester's sequence, each wait stated by the procedure
     - not built yet
   * - R37
     - Stability is shown only to 10 GHz
     - minor
     - None: the specification's range is 0.1 to 10 GHz and the models are lumped
     - none
   * - R38
     - The reference current's range is unstated
     - minor
     - Later work: iref's range with gain and power in the datasheet
     - not built yet
   * - R39
     - The layout grows general machinery
     - minor
     - Cell.wire (never called) removed; the next block is placed and wired by hand
     - reading layout/
   * - R40
     - At ss_cold some mismatch samples reach the testmode operating point only by ngspice's transient
       fallback
     - moderate
     - The bench's current tolerance raised from 1 fA to 0.1 pA: the off tap's outer node and the
       extraction's floating resistor bodies are held by 1e15 Ohm or leakage alone; the
       amplifier-mode S-parameters at the sparam bench's reltol, 1e-4
     - CI's runs: none of the testmode bench's 68 runs fell back on either macro, the 16 samples at
       ss_cold included
   * - R41
     - The input tap's step falls to about 105 uV at ff with the best passives at 85 C (floor 100 uV);
       a comment claimed 170 uV at every corner
     - moderate
     - The comment corrected; T1's levels, 1.6 dB higher, give 120 uV worst (crossings of
       2026-12-26); a stated margin is later work
     - testmode_step row; the crossings record
   * - R42
     - On a machine without numpy or scikit-rf, ``make`` prints "not measured" rows and exits 0
     - serious
     - make installs requirements.txt on first use; a bench with no value fails the make
     - ``make`` with the packages absent
   * - T1
     - Detector noise: one reading 1.5 to 2.7 dB rms from S21 (old detector); good parts refused
     - serious
     - Gates held quiet at the taps; 400-cycle windows read 1024 times; rules widened by 4 sigma
     - testmode_noise_* and testmode_noisy rows, both macros
   * - D1
     - dawlet's stage at 3.7 mA a side: density 9.3 uA/um, omega_T 0.76 of dawlet's, Sdd21 about
       11.2 dB at tt
     - serious
     - lna_stage's fingers a parameter (default 120, dawlet unchanged); 80 a side at 14.0 uA/um;
       Lg retuned (lgd, 8.87 nH, self-resonance 9.09 GHz or more) with a source spiral of its own
     - sparam: Sdd21 15.80 dB at tt, 14.40 dB across the band at ss_hot; power: 3.77 mA a side;
       the gm against current table in the design notes
   * - D2
     - A single-sided injection puts vc = vd/2 on the taps, which the pair rectifies: +1.5 to +2 dB
     - serious
     - Balanced injection, tin_p and tin_n in antiphase, one lna_inject a side; the pair's common
       source follows the common mode (0.61 mA tails); abs(Sdd11) under 0.07 at 2.44 GHz
     - testmode: cm_step_ratio 0.080 to 0.151 (vssls through 0.5 nH); gain error 0.24 dB worst at
       the corners, 0.34 dB over the mismatch samples; sdd11_typ row, -23.5 dB at ss_hot
   * - D3
     - The pair's step is a quarter of the follower's: 34 to 64 uV on the input tap (floor 100 uV)
     - serious
     - The balanced drive doubles vd at the same swing a switch
     - testmode_step 158 uV worst (ff_cold); testmode_injection 0.024 dB worst
   * - D4
     - The differential benches push CI past its 30 minutes
     - minor
     - One testmode run timed first (3 min 8 s at tt on the schematic, one thread); the filter
       stays near 10 ns (9.1 to 11.6 ns), the settle windows are the settle row's 10 time constants
       at ss_hot; a third transient, a common-mode one, runs only to the first level's window; no row
       left CI
     - CI's sign-off run: 2820 s of spec on 8 cores, the reading-noise rows (T1) included;
       .ci/run's time in the README

