# The design point of commit 3daea6c, where the mid-band analysis's coupling gains were
# found wrong (review V7): the small-signal netlist's test case.

[m1]  # M1 = M2, sg13_lv_pmos, common gate
w = "120u"
l = "0.13u"
fingers = 16
id_ma = 3.4
vsg_v = 0.6916

[m3]  # M3 = M4, sg13_lv_nmos, common source
w = "60u"
l = "0.13u"
fingers = 8
id_ma = 2.5
vgs_v = 0.6524

[loads]  # R5 = R6, rppd
r5_ohm = 500
outp_dc_v = 0.45

[gates]  # C3-R1 = C4-R2 onto M1/M2; C1-R3 = C2-R4 onto M3/M4; cap_cmim, rppd
cx_pf = 1.2
rx_kohm = 100
cy_pf = 1.2
ry_kohm = 100
rc2_ohm_f2 = 1.44e-19

[bias]  # replicas at 1/16 of M1's and M3's width and current
pmos_replica_w = "7.5u"
pmos_replica_id_ma = 0.2125
nmos_replica_w = "3.75u"
nmos_replica_id_ma = 0.1562
sink_ratio = 8
source_ratio = 6
r_ref = "3.9k"

[budget]  # supply current, mA, balun centre tap included
balun_ma = 6.8
replicas_ma = 0.3687
reference_ma = 0.05312
total_ma = 7.222
limit_ma = 8

[predicted_tt]  # hand model, mid-band gain at 700 MHz
r_in_ohm = 37.33
gain_db = 22.91
nf_170mhz_db = 3.30
nf_700mhz_db = 2.89
a_x_700mhz = 0.8904
a_y_700mhz = 0.9378
