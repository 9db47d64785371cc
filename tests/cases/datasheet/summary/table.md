| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 2.44 GHz | at least 12 | 13.1 | dB | tt | 13.1 | 13.1 | met |
| lowest S21 across 2.40 to 2.48 GHz | at least 10 | 11.2 | dB | ss_hot | 11.2 | 12.9 | met |
| highest noise figure across 2.40 to 2.48 GHz, from .noise with a 290 K source | at most 4.5 | 2.5 | dB | ss_hot | 1.8 | 2.5 | met |
| highest S11 across 2.40 to 2.48 GHz | at most -8 | -20 | dB | ss_hot | -25 | -20 | met |
| lowest Edwards-Sinsky mu from 0.1 to 10 GHz | at least 1 | 1.05 |  | ss_hot | 1.05 | 1.08 | met |
| test-mode gain (two levels, both taps, detector read as DC) against S21 at 2.44 GHz | at most 1.5 | 0.3 | dB | ss_hot | 0.1 | 0.3 | met |
| the same, over fixed-seed mismatch samples of taps and detector | at most 1.5 | 0.4 | dB | tt sample 2 | 0.2 | 0.4 | met |
| power from the supply, amplifier on, test mode off (the specification allows the schematic) | at most 11 | 8 | mW | tt | 8 | 8 | met |
| whole macro in a transient: enabled through its pin, a 2.44 GHz tone through 50 ohm, gain from the output swing | at least 12 | 13 | dB | tt | 13 | 13 | met |
| the same transient at every corner | at least 10 | 11 | dB | ss_hot | 11 | 13 | met |
| overshoot of the bias loop's node (the replica's gate) on a 10 % step of iref | at most 10 | 2 | % | ss_hot | 1 | 2 | met |
| Verilog-A model against the transistors on S21 at 2.44 GHz, parameters from block runs at the same corner | at most 0.5 | 0.2 | dB | ss_hot | 0.1 | 0.2 | met |
| input 1 dB compression point, from the model | at least -18 | -12 | dBm | ss_hot | -12 | -11 | met (stretch) |
| highest noise figure across the band at the typical corner | at most 3.5 | 1.8 | dB | tt | 1.8 | 1.8 | met (stretch) |
