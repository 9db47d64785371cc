# A stated centre-tapped case, worked by hand (um, ohm; p = w + s = 12, tan(22.5 deg) = 0.41421356).
# Ring apothems (centre line): R0 = (d - w)/2 = 95, R1 = R0 - p = 83; half sides h = R tan(22.5 deg):
# h0 = 39.350288, h1 = 34.379726. A ring's half is half its octagon, 8 h, less its end offsets:
#   ring 0 (ports at p on the bottom, crossing at p/2 on top): 314.80231 - 12 - 6 = 296.80231
#   ring 1 (crossing at p/2 on top, the tap at 0 on the bottom): 275.03781 - 6 = 269.03781
#   jog: p sqrt(2) = 16.970563, one each way; the outward one (half b) is the TopMetal1 underpass
# winding = 2 (296.80231 + 269.03781 + 16.970563) = 1165.6214
# squares: half a = (20 + 296.80231 + 16.970563 + 269.03781)/10 = 60.281068 (TopMetal2)
#          half b = (269.03781 + 296.80231 + 20)/10 = 58.584011 (TopMetal2), 1.6970563 (TopMetal1)
# TopVia2 array under a 10 um end: 5 x 5 vias at 1.1 ohm = 0.044 ohm, two on the underpass
# tap lead: from the inner ring (y = -83) between the port leads to y = -95 - 20: 32 um, 3.2 squares
# R_DC at 27 C (TopMetal2 0.011, TopMetal1 0.018 ohm/sq):
#   a to the tap pin (b open): 0.011 (60.281068 + 3.2) = 0.69829174
#   b to the tap pin (a open): 0.011 (58.584011 + 3.2) + 0.018 x 1.6970563 + 0.088 = 0.79817114
#   a to b (tap open):         0.011 (60.281068 + 58.584011) + 0.030547 + 0.088 = 1.4260629
# at 85 C: TopMetal2 x 1.2204, TopMetal1 and vias x 1.2146: 0.85219524, 0.97340048, 1.7396796
# Mohan's octagon (K1 2.25, K2 3.55): d_in = 156, d_avg = 178, fill 0.12359551: 1.3992097 nH

[case]
n = 2
d = 200.0
w = 10.0
s = 2.0
leads = [20.0, 10.0]
lead_tap = [20.0, 10.0]

[hand]
winding_um = 1165.6214
sq_a = 60.281068
sq_b = 58.584011
su_b = 1.6970563
r_a_tap_27 = 0.69829174
r_b_tap_27 = 0.79817114
r_a_b_27 = 1.4260629
r_a_tap_85 = 0.85219524
r_b_tap_85 = 0.97340048
r_a_b_85 = 1.7396796
wheeler_nh = 1.3992097
