# A stated square spiral for tests/test_spiral.py, with its numbers worked by hand (below).
# TopMetal2 of the kit's stack: t = 3.0 um (sg13g2_typ.itf), tm2_rsh = 0.011 ohm/sq at 27 C (tt),
# TopMetal1 t = 2.0 um, tm1_rsh = 0.018 ohm/sq; 3800 ppm/K (TopMetal2) and 3700 ppm/K (TopMetal1).
#
# Geometry: n = 3, d = 200 um, w = 10 um, s = 2 um.
#   d_in  = d - 2 n w - 2 (n-1) s = 200 - 60 - 8 = 132 um
#   d_avg = (200 + 132)/2 = 166 um;  rho = (200 - 132)/(200 + 132) = 68/332 = 0.204819
# Modified Wheeler (Mohan, Hershenson, Boyd, Lee, IEEE JSSC 34(10) 1999, eq. (1), Table I square:
# K1 = 2.34, K2 = 2.75):
#   K1 mu0 n^2 d_avg = 2.34 x 1.256637e-6 x 9 x 166e-6 = 4.393153e-9 H
#   1 + K2 rho       = 1 + 2.75 x 0.204819 = 1.563253
#   L = 4.393153e-9 / 1.563253 = 2.81026 nH
# Current-sheet expression of the same paper (eq. (3), square: c1 1.27, c2 2.07, c3 0.18, c4 0.13),
# an independent cross-check that agrees within a few percent:
#   mu0 n^2 d_avg c1/2 = 1.256637e-6 x 9 x 166e-6 x 0.635 = 1.192159e-9 H
#   ln(2.07/0.204819) + 0.18 x 0.204819 + 0.13 x 0.204819^2 = 2.313176 + 0.036867 + 0.005454 = 2.355497
#   L = 2.80813 nH (0.08 % under the modified Wheeler value)
# The drawn turns (tools/spiral.py: centre lines, D = d - w = 190 um, pitch p = 12 um; from the outer
# end +x D, +y D, -x D, then each pair a pitch shorter): 190 190 190 178 178 166 166 154 154 142 142 130
#   length = 3 x 190 + 2 x (178 + 166 + 154 + 142) + 130 = 570 + 1280 + 130 = 1980 um; 198 squares
#   the inner end is at (-71, -59) um (outer end at (-95, -95)); the underpass runs to x = -95 - 12
#   = -107 um: 36 um, 3.6 squares of TopMetal1
#   R_DC(turns, 27 C) = 0.011 x 198 = 2.178 ohm
# Skin ratio of TopMetal2 at 2.44 GHz, 27 C: rho = rsh t = 0.011 x 3e-6 = 3.3e-8 ohm m
#   pi f mu0 = pi x 2.44e9 x 1.256637e-6 = 9632.73;  delta = sqrt(3.3e-8 / 9632.73) = 1.85090 um
#   t/delta = 1.62084;  exp(-1.62084) = 0.197733;  R_AC/R_DC = 1.62084 / 0.802267 = 2.02032
#   at 85 C (rsh 0.0134244): delta = 2.04474 um, t/delta = 1.46718, ratio = 1.90686
# TopMetal1 (t 2 um, 0.018 ohm/sq): t/delta = sqrt(9632.73 x 2e-6 / 0.018) = 1.034555,
#   exp(-1.034555) = 0.355369, ratio = 1.034555 / 0.644631 = 1.604918
[case]
n = 3.0
d = 200.0
w = 10.0
s = 2.0
t_um = 3.0
L_nh = 2.81026
L_sheet_nh = 2.80813
length_um = 1980.0
under_um = 36.0
rdc_turns_27 = 2.178
skin_27 = 2.02032
skin_85 = 1.90686
skin_tm1_27 = 1.604918

# The same spiral with leads (the netlist's own elements run in ngspice in the test):
#   lead_a 50 x 10 um: 5 squares; lead_b 100 x 10 um: 10 squares (TopMetal2)
#   side a: half the turns and lead a: 99 + 5 = 104 squares; side b: 99 + 10 = 109 squares
#   TopVia2 arrays: int(10 / 1.9) = 5 per side, 25 vias of 1.1 ohm: 0.044 ohm each, two: 0.088 ohm
#   (taken with TopMetal1's coefficient)
#   R_DC(27 C) = 0.011 x 213 + 0.018 x 3.6 + 0.088 = 2.343 + 0.0648 + 0.088            = 2.4958 ohm
#   R_AC(27 C, 2.44 GHz) = 2.343 x 2.02032 + 0.0648 x 1.604918 + 0.088 (vias: no skin term)
#                        = 4.733610 + 0.103999 + 0.088                                  = 4.92561 ohm
#   at 85 C: TopMetal2 0.0134244 ohm/sq (x 1.2204), TopMetal1 0.0218628 (x 1.2146), vias 0.106885
#   R_DC(85 C) = 0.0134244 x 213 + 0.0218628 x 3.6 + 0.106885                           = 3.04499 ohm
#   R_AC(85 C) = 2.859397 x 1.906863 + 0.078706 x 1.541738 + 0.106885                   = 5.68071 ohm
#   (TopMetal1 at 85 C: t/delta = 0.938722, ratio 1.541738)
#   at -40 C: TopMetal2 x 0.7454, TopMetal1 x 0.7521
#   R_DC(-40 C) = 0.0081994 x 213 + 0.0135378 x 3.6 + 0.0661848                         = 1.86139 ohm
#   R_AC(-40 C) = 1.746472 x 2.216454 + 0.048736 x 1.712336 + 0.0661848                 = 4.02061 ohm
#   (TopMetal2 at -40 C: t/delta = 1.877346, ratio 2.216454; TopMetal1: 1.192932, 1.712336)
[leads]
lead_a = [50.0, 10.0]
lead_b = [100.0, 10.0]
sq_a = 104.0
sq_b = 109.0
rdc_27 = 2.4958
rac_27 = 4.92561
rdc_85 = 3.04499
rac_85 = 5.68071
rdc_m40 = 1.86139
rac_m40 = 4.02061
