* Toy balanced amplifier, four ports, for tools/mixed.py

* INPUT
Rinp rfin_p 0 100
Rinn rfin_n 0 100
Rx rfin_p rfin_n 300          ; differential input load only

* GAIN AND FEEDBACK
Gp rfout_p 0 rfin_p 0 0.1     ; inverting, 100 mS
Gn rfout_n 0 rfin_n 0 0.1
Rfp rfout_p rfin_p 1k
Rfn rfout_n rfin_n 1k

* LOAD
Rdp rfout_p 0 200
Rdn rfout_n 0 200
Lp rfout_p 0 2n
Ln 0 rfout_n 2n               ; reversed, so the differential mode sees L + M
K1 Lp Ln 0.5

* PORTS
Vp1 rfin_p  0 dc 0 ac 1 portnum 1 z0 50
Vp2 rfin_n  0 dc 0 ac 1 portnum 2 z0 50
Vp3 rfout_p 0 dc 0 ac 1 portnum 3 z0 50
Vp4 rfout_n 0 dc 0 ac 1 portnum 4 z0 50

.control
sp lin 991 0.1G 10G
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata dawlet_diff_s.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
