# Dawlet datasheet

Dawlet is a 2.4 GHz low-noise amplifier hard macro on IHP SG13G2 for the receive path of a low-power radio. An inductively degenerated cascode stage sets its gain and noise figure, and a current-mirror bias fed by a 100 uA reference current from the bench sets the stage's current. A production test mode lets a tester read the gain as a DC voltage through a square-law detector. The macro runs from 1.08 to 1.32 V (1.2 V nominal) and from -40 to 85 C.

The drawn core contains every MOS, rppd resistor and cap_cmim capacitor, and we sign it off on its extracted netlist. The gate, source and load spirals (Lg, Ls and Ld) and the RF pads sit outside the core as lumped 2-pi models, which we generate from their geometry and the kit's layer stack. The core has five blocks.

- lna_stage is the amplifier. M1 is the common-source device with Ls in its source and Lg in its gate, and M2 is its cascode. An rppd across Ld sets the drain load, so the gain does not follow Ld's Q, and a cap_cmim matches the output to 50 Ohm.
- lna_bias sets M1's current by comparison. A copy of iref in a scaled copy of M2 sets a reference voltage, and a loop amplifier drives the gate of a 1:30 replica of M1 and M2 until the replica's drain sits at that voltage. The replica's gate, filtered, is the mirror node that biases M1's gate through an rppd.
- lna_pdsw is the power-down switch. With en low it holds the mirror node, M1's gate, the iref pin and the cascode gates at vss.
- lna_inject is the test injection path. In test mode a transmission gate connects tin to a cap_cmim coupler on rfin.
- lna_detector is a source-follower square-law detector with an RC filter. It reads rfin or rfout through two matched cap_cmim taps chosen by the pin tap, and a matched follower with no RF drives vdetref.

Every current derives from iref, so no block needs a start-up circuit. The few gates that decode en, tm and tap are transistors inside the blocks that use them, so there is no logic block.

## Summary

| parameter | row | unit | limit | typical | worst | worst at | status | source |
|---|---|---|---|---|---|---|---|---|
| S21 at 2.44 GHz | s21_typ | dB | at least 12 | 12.827 | 12.827 | tt | met | extracted |
| lowest S21 across 2.40 to 2.48 GHz | s21 | dB | at least 10 | 12.725 | 11.499 | ss_hot | met | extracted |
| highest noise figure across 2.40 to 2.48 GHz, from .noise with a 290 K source | nf | dB | at most 4.5 | 1.7289 | 2.3872 | ss_hot | met | extracted |
| highest S11 across 2.40 to 2.48 GHz | s11 | dB | at most -8 | -29.878 | -21.454 | ff_cold | met | extracted |
| lowest Edwards-Sinsky mu from 0.1 to 10 GHz | mu | - | at least 1 | 1.0473 | 1.0429 | ss_hot | met | extracted |
| test-mode gain (two levels, both taps, detector read as DC) against S21 at 2.44 GHz | testmode | dB | at most 1.5 | 0.034335 | 0.12632 | ff_cold | met | extracted |
| the same, over fixed-seed mismatch samples of taps and detector | testmode_mismatch | dB | at most 1.5 | 0.1517 (worst of 16 at tt) | 0.1517 | tt sample 5 | met | extracted |
| power from the supply, amplifier on, test mode off (the specification allows the schematic) | power | mW | at most 11 | 7.0503 | 7.0503 | tt | met | extracted |
| whole macro in a transient: enabled through its pin, a 2.44 GHz tone through 50 ohm, gain from the output swing | function_typ | dB | at least 12 | 12.762 | 12.762 | tt | met | extracted |
| the same transient at every corner | function | dB | at least 10 | 12.762 | 11.541 | ss_hot | met | extracted |
| overshoot of the bias loop's node (the replica's gate) on a 10 % step of iref | bias_loop | % | at most 10 | 0.0033344 | 0.017811 | ss_hot | met | extracted |
| Verilog-A model against the transistors on S21 at 2.44 GHz, parameters from block runs at the same corner | model | dB | at most 0.5 | 1.3626e-08 | 4.954e-07 | ss_cold | met | model against extracted |
| input 1 dB compression point, from the model | p1db | dBm | at least -18 | -10.981 | -13.024 | ff_cold | met (stretch) | model (fitted on extracted) |
| highest noise figure across the band at the typical corner | nf_typ | dB | at most 3.5 | 1.7289 | 1.7289 | tt | met (stretch) | extracted |

Every figure comes from the sign-off run (`signoff run signoff/dawlet.toml` of 2026-12-26, SIGNOFF PASS) unless its caption names another run. Typical is the figure at tt. Worst is signoff's worst figure over the corners, with the corner where it fell and, where the row has them, the mismatch sample or package case. The rows judged at tt alone (s21_typ, power, function_typ and nf_typ) give their tt figure as both typical and worst. A stretch row is reported and gates nothing.

The corners are tt (tt, 1.2 V, 27 C, typical passives), ss_hot (ss, 1.08 V, 85 C, worst-case passives), ss_cold (ss, 1.08 V, -40 C, worst-case passives) and ff_cold (ff, 1.32 V, -40 C, best-case passives). The top metals' sheet resistance follows the passives. The sources are as follows.

- "extracted" is the drawn core's extracted netlist (capacitance only, the project's reduced extraction) with the spirals and pads as 2-pi models.
- "schematic" is the five blocks as transistors without estimated wire loads, with the spirals and pads as models.
- "spiral models" is the inductors bench, which holds the 2-pi models alone.
- "model" is the Verilog-A model, with its parameters fitted from block runs on the netlist named beside it.

### The project's own rows

We hold the macro to these rows in the same run. They cover the pins, the bias, the spirals, the package and the test mode's parts.

| parameter | row | unit | limit | typical | worst | worst at | status | source |
|---|---|---|---|---|---|---|---|---|
| the noise bench's source resistor is at 290 K (ngspice 45 reads a resistor's temp 27 K high) | noise_source | K | at least 289.5, at most 290.5 | 290 | 290 | tt | met | extracted |
| vdd minus the iref pin's voltage at 100 uA, so that a reference from the same supply has room (R20) | iref_headroom | V | at least 0.3 | 0.76317 | 0.60211 | ss_hot | met | extracted |
| the supply's current with en low, the largest over tm, tap = 00, 01, 10, 11 (R18; architecture, modes) | power_down | uA | at most 1 | 0.033015 | 0.084858 | ff_cold | met | extracted |
| en let go from high: the supply's current once it has fallen (floating en is power-down, R19) | pin_en_open | uA | at most 1 | 0.039082 | 0.093226 | ff_cold | met | extracted |
| tm let go from high: the detector's gate bias vb (at vss in amplifier mode; floating tm is amplifier mode, R19) | pin_tm_open | mV | at most 10 | 0.00010185 | 0.00027417 | ss_hot | met | extracted |
| tap let go from high in test mode: the input tap chosen, 1 less its active-low select line over vdd (floating tap is the input tap, R19) | pin_tap_open_in | - | at least 0.9 | 1 | 1 | ss_hot | met | extracted |
| tap let go from high in test mode: the output tap chosen, 1 less its select line over vdd, off (R19) | pin_tap_open_out | - | at most 0.1 | 0.00042946 | 0.0034938 | ss_hot | met | extracted |
| turn-on to 1 % of the supply current from en's edge at 20 ns: settled before the function bench's tone starts at 2 us (R21) | function_settled | ns | at most 1800 | 1026.6 | 1254.9 | ss_hot | met | extracted |
| the Verilog-A model's S21 at 2.44 GHz, parameters from block runs at the corner (the specification's 10 dB at every corner) | model_s21 | dB | at least 10 | 12.827 | 11.6 | ss_hot | met | model (fitted on extracted) |
| Q of Lg at 2.44 GHz, port 2 shorted (architecture: Q near 10 at tt, 7.6 ss_hot, 13 ff_cold) | lg_q | - | at least 10 | 10.178 | 7.828 | ss_hot | missed (stretch) | spiral models |
| Q of Ld at 2.44 GHz (R9 judged the gain with Ld at Q 10; the gain is set by the de-Q'd load) | ld_q | - | at least 10 | 7.7872 | 5.5633 | ss_hot | missed (stretch) | spiral models |
| Q of Ls at 2.44 GHz (the project's own floor: no target in the architecture; its series R joins Re Zin) | ls_q | - | at least 5 | 5.5512 | 3.8967 | ss_hot | missed (stretch) | spiral models |
| L of Lg with its leads at 2.44 GHz, Im(-1/Y12)/omega (the input match was tuned on the extracted stage with 6.57 nH at tt) | lg_l | nH | at least 6.45, at most 6.7 | 6.5662 | 6.5258 | ss_hot | met (stretch) | spiral models |
| self-resonance of Lg, port 2 shorted: at least 3 x 2.44 GHz (architecture, mu) | lg_srf | GHz | at least 7.32 | 9.8352 | 9.764 | ff_cold | met (stretch) | spiral models |
| self-resonance of Ls, port 2 shorted: at least 3 x 2.44 GHz | ls_srf | GHz | at least 7.32 | 45.89 | 45.039 | ff_cold | met (stretch) | spiral models |
| self-resonance of Ld, port 2 shorted: at least 3 x 2.44 GHz | ld_srf | GHz | at least 7.32 | 16.433 | 16.225 | ff_cold | met (stretch) | spiral models |
| Lg's noise temperature over the circuit's (R13) | lg_noise | - | at least 0.99, at most 1.01 | 1 | 1 | ss_cold | met | spiral models |
| Ls's noise temperature over the circuit's (R13) | ls_noise | - | at least 0.99, at most 1.01 | 1 | 1 | tt | met | spiral models |
| Ld's noise temperature over the circuit's (R13) | ld_noise | - | at least 0.99, at most 1.01 | 1 | 1 | ss_hot | met | spiral models |
| a lone resistor's noise temperature over the circuit's in the inductors deck (the second method, R13) | noise_reference | - | at least 0.999, at most 1.001 | 1 | 1 | tt | met | spiral models |
| lowest mu from 0.1 to 10 GHz with the supply wire at 0.3 to 2 nH and vss through 0 to 0.5 nH (R16) | package_mu | - | at least 1 | 1.0465 (worst of 12 at tt) | 1.0397 | ss_cold lsup=0.5n lvss=0.5n | met | extracted |
| lowest S21 across the band in the same package grid (R6: the degeneration loop is longer than Ls) | package_s21 | dB | at least 10 | 9.8199 (worst of 12 at tt) | 8.9396 | ss_hot lsup=2n lvss=0.5n | missed (stretch) | extracted |
| highest S11 across the band in the same package grid (R6) | package_s11 | dB | at most -8 | -16.816 (worst of 12 at tt) | -13.786 | ff_cold lsup=2n lvss=0.5n | met (stretch) | extracted |
| rfout's leak onto the detector's gate with the input tap chosen, rfout driven alone (R2) | testmode_isolation | dB | at least 60 | 92.774 | 75.355 | ff_cold | met | extracted |
| tin-to-rfin transfer at the upper test level against the lower level's (R8) | testmode_injection | dB | at least -0.05, at most 0.05 | 0.0084558 | 0.01656 | ff_cold | met | extracted |
| the input tap's step at the upper level (R3) | testmode_step | uV | at least 100 | 226.68 | 157.94 | ff_cold | met | extracted |
| the detector's time constant with the tester's meter, read from the output tap's upper step (R7) | testmode_tau | ns | at most 50 | 9.0153 | 10.315 | ss_hot | met | extracted |
| time from a level's start to its reading window, in the detector's time constants (R7) | testmode_settle | - | at least 10 | 13.638 | 11.92 | ss_hot | met | extracted |
| test-mode gain against S21 over 16 fixed-seed mismatch samples of taps and detector, at ss_hot, ss_cold and ff_cold | testmode_mismatch_corners | dB | at most 1.5 | not run at tt | 0.2223 | ff_cold sample 5 | met | extracted |
| the input tap's upper step's rms noise in the tester's reading, over the step, from .noise | testmode_noise_step | % | at most 5 | 0.2935 | 0.34394 | ff_cold | met | extracted |
| rms error of one test-mode gain reading from the detector's noise (.noise weighted by the reading): 4 of it leave the deterministic error 0.5 dB of the 1.5 dB row | testmode_noise_gain | dB | at most 0.25 | 0.012764 | 0.014949 | ff_cold | met | extracted |
| the same over the 16 fixed-seed mismatch samples at every corner | testmode_noise_gain_mismatch | - | at least 1 | 0.013329 (worst of 16 at tt) | 1.2941 | tt sample 5 | met | extracted |
| the reading's noise as the procedure states it (NOISE_STEP_V a repeat's step, NOISE_OFF_V the off drift) over the noise from .noise: at least 1 | testmode_noise_statement | - | at least 1 | 1.302 | 1.1117 | ss_hot | met | extracted |
| the same over the 16 fixed-seed mismatch samples at every corner | testmode_noise_statement_mismatch | - | at least 1 | 1.2941 (worst of 16 at tt) | 1.2941 | tt sample 5 | met | extracted |
| test-mode gain against S21 from the reading with the gate resistors' thermal noise (the taps' hold resistors) in one transient of 2 repeats (fixed seed) | testmode_noisy | dB | at most 1.5 | 0.042436 | 0.13995 | ff_cold | met | extracted |
| the production test procedure accepts that noisy reading (1; 0 when a rule refuses it) | testmode_noisy_accepted | - | at least 1 | 1 | 1 | tt | met | extracted |
| the gate resistors' noise temperature over the circuit's, from the .noise run that sizes the noise put in | testmode_noisy_resistor | - | at least 0.99, at most 1.01 | 1 | 1 | ss_cold | met | extracted |

## Pins and modes

| pin | type | function |
|---|---|---|
| rfin | RF input | amplifier input, 50 Ohm |
| rfout | RF output | amplifier output, 50 Ohm |
| tin | RF input | test tone in test mode, 50 Ohm |
| vdet | analog output | detector output, read against vdetref |
| vdetref | analog output | detector reference, a matched follower with no RF |
| en | CMOS input | high enables the macro, floating is power-down |
| tm | CMOS input | high selects test mode, floating is amplifier mode |
| tap | CMOS input | low reads the input tap and high the output tap, floating is the input tap |
| iref | current input | bias reference, 100 uA from the bench |
| vdd | supply | 1.08 to 1.32 V (1.2 V nominal) |
| vss | ground | core ground |
| vssls | ground | ground of Ls, with its own pad and bond wire, joined to vss off the macro |

The mode pins are static, and a weak pull inside the macro gives each a state when it floats. The supply current from vdd in each mode is below.

| en | tm | tap | mode | tt | ss_hot | ss_cold | ff_cold | unit |
|---|---|---|---|---|---|---|---|---|
| 1 | 0 | x | amplifier | 5.775 | 5.48 | 5.559 | 6.046 | mA |
| 1 | 1 | 0 | test mode, input tap | 6.27 | 5.89 | 6.251 | 6.692 | mA |
| 1 | 1 | 1 | test mode, output tap | 6.27 | 5.89 | 6.251 | 6.692 | mA |
| 0 | x | x | power-down | 0.03301 | 0.02086 | 0.002194 | 0.08486 | uA |

The amplifier-mode current is the pins bench's, with tm left floating. With tm driven low the power bench reads 5.775 mA at tt, or 7.05 mW with iref's 100.4 uA (the power row). The test-mode currents are the testmode bench's, over each tap's off reading. The power-down current is the largest over the four states of tm and tap. It excludes the bench's reference current, which lna_pdsw sinks to vss.

The function bench finds the supply current within 1 % of its final value 823.3 (ff_cold) to 1255 ns (ss_hot) after en rises. The bias bench puts the iref pin 0.6021 (ss_hot) to 0.9209 V (ff_cold) below vdd at 100 uA, so a reference source on the same supply has room.

## S-parameters

![S21 and S11 against frequency at each corner](sparam.png)

S21 and S11 from 1 to 4 GHz at each corner, with the band shaded and the limits dashed (sparam bench, sign-off run, extracted).

| corner | S21 at 2.44 GHz (dB) | lowest S21 in band (dB) | S11 at 2.44 GHz (dB) | highest S11 in band (dB) | highest S22 in band (dB) | lowest mu, 0.1 to 10 GHz |
|---|---|---|---|---|---|---|
| tt | 12.83 | 12.72 | -40.2 | -29.88 | -20.68 | 1.047 |
| ss_hot | 11.6 | 11.5 | -26.64 | -22.87 | -18.69 | 1.043 |
| ss_cold | 13.55 | 13.42 | -30.67 | -26.09 | -18.35 | 1.043 |
| ff_cold | 13.95 | 13.87 | -23.99 | -21.45 | -15.08 | 1.052 |

## Noise figure

![NF against frequency at each corner](nf.png)

Noise figure across the band at each corner from .noise with a 290 K source, with the limit dashed (noise bench, sign-off run, extracted). The highest point at each corner is the nf row's figure, from 1.139 (ff_cold) to 2.387 dB (ss_hot).

## Compression

![gain against input power](compression.png)

Gain against available input power. Lines are the model at each corner (model) and circles the model bench's transistors at tt (extracted), both from the sign-off run. Crosses are the transistor-level record at tt (schematic) from the compression record.

The model puts the input 1 dB compression point at -13.02 (ff_cold) to -9.547 dBm (ss_hot). Its tanh is set so that its 1 dB point matches the transistors' amplitude sweep at the same corner. Its S21 comes from block runs, and the model row compares it with the whole macro's.

| corner | input P1dB, model (dBm) | S21 at 2.44 GHz, transistors (dB) | S21 at 2.44 GHz, model (dB) | difference (dB) |
|---|---|---|---|---|
| tt | -10.98 | 12.83 | 12.83 | 1.36e-08 |
| ss_hot | -9.547 | 11.6 | 11.6 | 3.09e-07 |
| ss_cold | -10.87 | 13.55 | 13.55 | 4.95e-07 |
| ff_cold | -13.02 | 13.95 | 13.95 | 3.74e-08 |

The transistor-level record at tt on the schematic puts the input P1dB at -10.4 dBm (compression record).

## Detector law

![the detector's law at tt](detector.png)

The detector's step (vdet - vdetref) against the peak amplitude at the tapped node for each tap at tt. Circles are the model bench's transistors (extracted) and lines the model's law (model), from the sign-off run.

The step follows k v^2 for a peak amplitude v at the tap. The model bench fits k for each tap and the filter's time constant at each corner, with the tester's meter as the load. It reads the time constant from its own last step at the output tap, not at the tester's levels, so the figure differs a little from the testmode bench's in the production test.

| corner | k, input tap (V/V^2) | k, output tap (V/V^2) | time constant (ns) |
|---|---|---|---|
| tt | 0.6935 | 0.6919 | 8.05 |
| ss_hot | 0.6643 | 0.6628 | 9.71 |
| ss_cold | 0.5604 | 0.5592 | 6.41 |
| ff_cold | 0.6102 | 0.6088 | 6 |

## Spiral inductors

Each spiral is a square spiral in TopMetal2 with a TopMetal1 underpass from its inner end, and its leads run in TopMetal2 towards the core. tools/spiral.py writes each 2-pi model from this geometry and the kit's layer stack. The RF pads are TopMetal2 plates of 70 um a side.

| spiral | turns | outer diameter (um) | width (um) | spacing (um) | lead a, length x width (um) | lead b, length x width (um) |
|---|---|---|---|---|---|---|
| Lg | 4 | 315 | 14 | 2.5 | 0 x 14 | 60 x 14 |
| Ls | 2 | 160 | 10 | 2 | 100 x 10 | 100 x 10 |
| Ld | 3 | 272.5 | 8 | 2 | 60 x 8 | 60 x 8 |

We read L as Im(-1/Y12)/omega, at 2.44 GHz and averaged over 0.5 to 1 GHz. Q is -Im(Y11)/Re(Y11) at 2.44 GHz with port 2 shorted, and so is the self-resonance. The corner acts through the top metals' sheet resistance and the temperature (inductors bench, sign-off run, spiral models).

| spiral | corner | L at 2.44 GHz (nH) | L, 0.5 to 1 GHz (nH) | Q at 2.44 GHz | self-resonance (GHz) |
|---|---|---|---|---|---|
| Lg | tt | 6.566 | 6.656 | 10.2 | 9.84 |
| Lg | ss_hot | 6.526 | 6.65 | 7.83 | 9.9 |
| Lg | ss_cold | 6.584 | 6.658 | 10.3 | 9.84 |
| Lg | ff_cold | 6.602 | 6.66 | 13.8 | 9.76 |
| Ls | tt | 1.106 | 1.148 | 5.55 | 45.9 |
| Ls | ss_hot | 1.087 | 1.146 | 3.9 | 46.6 |
| Ls | ss_cold | 1.114 | 1.15 | 5.7 | 46.6 |
| Ls | ff_cold | 1.123 | 1.151 | 8.76 | 45 |
| Ld | tt | 4.78 | 4.92 | 7.79 | 16.4 |
| Ld | ss_hot | 4.725 | 4.912 | 5.56 | 16.6 |
| Ld | ss_cold | 4.803 | 4.924 | 7.94 | 16.5 |
| Ld | ff_cold | 4.829 | 4.926 | 11.9 | 16.2 |

## Production test procedure

The tester reads the amplifier's gain as a DC voltage. The procedure below is the one tools/testproc.py implements.

1. Terminate rfin and rfout in 50 Ohm, and load vdet and vdetref each with the meter, 10 MOhm in parallel with 20 pF. With this load the detector's filter has a time constant of 6.97 (ff_cold) to 10.32 ns (ss_hot).
2. Set en and tm high. Set tap low to read the input tap (rfin) or high to read the output tap (rfout).
3. For each tap, read the off level with tin's source off. Then drive tin through 50 Ohm with a 2.44 GHz tone at the lower level, 0.3 V peak EMF (-6.5 dBm available), then at the upper level, 0.6 V peak (-0.5 dBm available), and turn the source off again. Repeat the three levels 1024 times in a row. Each interval lasts 700 RF cycles (287 ns), and a tap takes 881 us.
4. Read vdet - vdetref as its average over the last 400 RF cycles (164 ns) of each interval. The window opens 300 cycles (123 ns) after the level starts, which is 11.92 (ss_hot) to 17.64 (ff_cold) time constants of the filter. Average the readings of each kind over the repeats: the lower level's, the upper level's, the first repeats' off windows (off) and the last repeats' (off again).
5. Take each level's step as its reading less the tap's off reading. The off reading is interpolated linearly between off and off again, a third of the way for the lower level and two thirds for the upper.
6. Check each tap's square law. The upper step must be 4 times the lower (6.02 dB) within 0.10 dB on the output tap and 0.50 dB on the input tap, each widened by the reading's noise (below).
7. The gain is 10 log10 of the output tap's upper step over the input tap's upper step. Each tap reads the square of its node's amplitude, so this is S21 - 20 log10|1 + S11| in dB.

The procedure returns an error with its reason instead of a gain when a step is negative, when it is below its floor (100 uV at the upper level and 25 uV at the lower) or above 16 mV, when a law is outside its tolerance, and when off again differs from off, the off reading's mean change a repeat, by more than 1 % of the upper step and the noise's allowance.

The detector's own noise is in every reading: ngspice's devices are silent in a transient, so the testmode bench reads its steps noiselessly over 40 cycles once (a settled level reads the same over the tester's windows and repeats), and its .noise densities of vdet - vdetref are weighted by the reading above (testproc --noise). One repeat's step carries 15.71 (ff_cold) to 22.49 uV (ss_hot) rms, and the off reading's change over the whole reading 31.63 (ff_cold) to 42.68 uV (ss_hot); the procedure states 25 and 50 uV, and widens the laws and the drift bound by 4 times that noise for the repeats read. Over 1024 repeats the gain's rms error from noise is 0.01171 (ss_cold) to 0.01495 dB (ff_cold) (testmode bench, sign-off run, extracted).

The meter must read differences. Over the 64 fixed-seed mismatch samples of taps and detector at 4 corners, the detector's offset (the off reading) spans -7.5 to 3.2 mV, while the steps span 37 uV (the input tap's lower level) to 5101 uV (the output tap's upper level). The meter therefore needs a resolution of about 1 uV over the offsets' span, and 1 uV on the smallest step is 0.12 dB.

The steps, laws and gains with nominal devices (testmode bench, sign-off run, extracted) are below.

| corner | input tap, lower / upper step (uV) | output tap, lower / upper step (uV) | law, input / output tap (dB) | test-mode gain (dB) | against S21 (dB) |
|---|---|---|---|---|---|
| tt | 56.88 / 226.7 | 1100 / 4381 | 6.004 / 6.000 | 12.86 | 0.0343 |
| ss_hot | 65.51 / 261.3 | 953.1 / 3779 | 6.009 / 5.983 | 11.6 | 0.0032 |
| ss_cold | 56.32 / 225.4 | 1260 / 5003 | 6.023 / 5.989 | 13.46 | 0.0906 |
| ff_cold | 39.71 / 157.9 | 1011 / 4038 | 5.996 / 6.013 | 14.08 | 0.126 |

## ESD and the pad ring

The macro has no ESD protection. Its RF pads are plain TopMetal2 plates, modelled as a capacitance with their own substrate network, and protection belongs to the pad ring. The ring's capacitance on rfin detunes the input match.

Up to 972 fF on rfin keeps S11 at or under -8 dB across the band at every corner, and ss_hot sets the bound. The test mode allows less. It reads S21 - 20 log10|1 + S11|, and the test-mode budget (Dawlet architecture, Budgets) holds |S11| under 0.07 at 2.44 GHz, which 62 fF already spends at ss_hot.

| corner | highest S11 in band, no added C (dB) | largest C for S11 at or under -8 dB (fF) | largest C for abs(S11) under 0.07 at 2.44 GHz (fF) |
|---|---|---|---|
| tt | -29.88 | 1131.5 | 205.5 |
| ss_hot | -22.87 | 971.8 | 61.6 |
| ss_cold | -26.09 | 1020.1 | 108.5 |
| ff_cold | -21.45 | 1289.3 | 347.5 |

We add a shunt capacitance at port 1 of each corner's Touchstone file from the sparam bench (sign-off run, extracted) in scikit-rf, with 50 Ohm ports. It is swept from 0 in 1 fF steps until the highest |S11| passes the limit, and the last step is bisected to 0.1 fF. The band is every point of the file from 2.40 to 2.48 GHz, 10 MHz apart, or the point nearest 2.44 GHz for the test-mode column. The files include the macro's own rfin pad, so the capacitance found adds to it.

## Layout and area

![the drawn core](layout.png)

The drawn core, dawlet_core, from the GDS that layout/core.py draws (layout picture). The spirals and pads sit outside it.

The core's area is 96,213 um² (0.0962 mm²), reported with no limit (dawlet_core sign-off run). In that run DRC reports pass (no violation) and LVS pass (120 devices and 15 ports match).

## Runs

| run | command | date | verdict |
|---|---|---|---|
| sign-off run | `signoff run signoff/dawlet.toml` | 2026-12-26 | SIGNOFF PASS |
| dawlet_core sign-off run | `signoff run signoff/dawlet_core.toml` | 2026-12-26 | SIGNOFF OPEN |
| compression record | `make compression` | 2026-12-26 | a record, judged by no row |
| layout picture | `make layout-png` | 2026-12-26 | a picture, judged by no row |

The sign-off run's open items are listed in signoff/pending. This file is generated by tools/datasheet.py (`make datasheet`) from the runs above and is not edited by hand.
