# A stated square spiral for tests/test_spiral.py, with its numbers worked by hand (below).
# TopMetal2 of the kit's stack: t = 3.0 um (sg13g2_typ.itf), tm2_rsh = 0.011 ohm/sq at 27 C (tt),
# tm1_rsh = 0.018 ohm/sq; 3800 ppm/K (TopMetal2) and 3700 ppm/K (TopMetal1).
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
# Length and DC resistance of the turns (centre line, 4 n d_avg):
#   l = 4 x 3 x 166 um = 1992 um;  l/w = 199.2 squares
#   R_DC(27 C)  = 0.011 x 199.2                           = 2.19120 ohm
#   R_DC(85 C)  = 2.19120 x (1 + 3800e-6 x 58)  = x 1.2204  = 2.67414 ohm
#   R_DC(-40 C) = 2.19120 x (1 - 3800e-6 x 67)  = x 0.7454  = 1.63332 ohm
# Skin ratio of TopMetal2 at 2.44 GHz, 27 C: rho = rsh t = 0.011 x 3e-6 = 3.3e-8 ohm m
#   pi f mu0 = pi x 2.44e9 x 1.256637e-6 = 9632.73;  delta = sqrt(3.3e-8 / 9632.73) = 1.85090 um
#   t/delta = 1.62084;  exp(-1.62084) = 0.197733;  R_AC/R_DC = 1.62084 / 0.802267 = 2.02032
#   at 85 C (rsh 0.0134244): delta = 2.04474 um, t/delta = 1.46718, ratio = 1.90686
[case]
n = 3.0
d = 200.0
w = 10.0
s = 2.0
t_um = 3.0
L_nh = 2.81026
L_sheet_nh = 2.80813
length_um = 1992.0
rdc_27 = 2.19120
rdc_85 = 2.67414
rdc_m40 = 1.63332
skin_27 = 2.02032
skin_85 = 1.90686

# The same spiral with leads, for the netlist's own elements (ngspice run in the test):
#   lead_a 50 x 10 um: 5 squares; lead_b 100 x 10 um: 10 squares (TopMetal2)
#   Greenhouse bar, L = mu0/(2 pi) l (ln(2 l/(w + t)) + 0.50049 + (w + t)/(3 l)), w + t = 13 um:
#     100 um: 2e-7 x 1e-4 x (ln(200/13) + 0.50049 + 13/300) = 2e-11 x 3.277191 = 65.544 pH
#      50 um: 2e-7 x 5e-5 x (ln(100/13) + 0.50049 + 13/150) = 1e-11 x 2.627378 = 26.274 pH
#   underpass (TopMetal1): l_u = (d - d_in)/2 + w = 34 + 10 = 44 um, 4.4 squares, 0.0792 ohm at 27 C
#   TopVia2 arrays: int(10 / 1.9) = 5 per side, 25 vias of 1.1 ohm: 0.044 ohm each, two: 0.088 ohm
#   TopMetal2 squares: 199.2 + 5 + 10 = 214.2
#   R_DC(27 C) = 0.011 x 214.2 + 0.0792 + 0.088                  = 2.3562 + 0.1672   = 2.52340 ohm
#   R_AC(27 C, 2.44 GHz) = 2.3562 x 2.02032 + 0.1672 (the underpass and vias carry no skin term)
#                                                               = 4.76028 + 0.1672  = 4.92748 ohm
#   L at 2.44 GHz = 2.81026 + 0.065544 + 0.026274                                   = 2.90208 nH
#   R_DC(85 C) = 0.0134244 x 214.2 + 0.018 x 1.2146 x 4.4 + 0.088
#              = 2.87551 + 0.096196 + 0.088                                          = 3.05970 ohm
#   R_AC(85 C) = 2.87551 x 1.90686 + 0.184196 = 5.48319 + 0.184196                   = 5.66739 ohm
#     (the model meets this to within 3 % of its skin part, 2.60769 ohm: its R||L sections
#      keep the inductance set at 27 C; tools/spiral.py docstring)
#   R_DC(-40 C) = 0.011 x 0.7454 x 214.2 + 0.018 x 0.7521 x 4.4 + 0.088
#               = 1.75631 + 0.059566 + 0.088                                          = 1.90388 ohm
[leads]
lead_a = [50.0, 10.0]
lead_b = [100.0, 10.0]
L_lead_a_ph = 26.274
L_lead_b_ph = 65.544
rdc_27 = 2.52340
rac_27 = 4.92748
l_f0_nh = 2.90208
rdc_85 = 3.05970
rac_85 = 5.66739
skin_part_85 = 2.60769
rdc_m40 = 1.90388
