[m1]
w = "120u"
l = "0.13u"
fingers = 16
id_ma = 3.4

[m3]
w = "60u"
l = "0.13u"
fingers = 8
id_ma = 2.5

[loads]
r5_ohm = 500
outp_dc_v = 0.45
