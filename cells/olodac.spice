* olodac whole circuit

.subckt olodac drive_p0 drive_p1 drive_p2 drive_p3 drive_p4 drive_p5 drive_p6 drive_p7 drive_p8 drive_p9 drive_p10 drive_p11 drive_p12 drive_p13 drive_p14 drive_p15 drive_p16 drive_p17 drive_p18 drive_p19 drive_p20
+ drive_n0 drive_n1 drive_n2 drive_n3 drive_n4 drive_n5 drive_n6 drive_n7 drive_n8 drive_n9 drive_n10 drive_n11 drive_n12 drive_n13 drive_n14 drive_n15 drive_n16 drive_n17 drive_n18 drive_n19 drive_n20
+ fb_reset pin_hold ready bias_ok outp outn vref avdd dvdd vss

* arrays, Cf and drivers (Cf of the P side returns from ota_n)
Xcore drive_p0 drive_p1 drive_p2 drive_p3 drive_p4 drive_p5 drive_p6 drive_p7 drive_p8 drive_p9 drive_p10 drive_p11 drive_p12 drive_p13 drive_p14 drive_p15 drive_p16 drive_p17 drive_p18 drive_p19 drive_p20
+ drive_n0 drive_n1 drive_n2 drive_n3 drive_n4 drive_n5 drive_n6 drive_n7 drive_n8 drive_n9 drive_n10 drive_n11 drive_n12 drive_n13 drive_n14 drive_n15 drive_n16 drive_n17 drive_n18 drive_n19 drive_n20
+ sum_p sum_n ota_n ota_p vref dvdd vss dac_core

* buffer
Xota sum_p sum_n ota_p ota_n cmc ib_ota avdd vss ota
Xcmfb ota_p ota_n vref cmc ib_cmfb avdd vss cmfb

* bias, vcm and bias_ok
Xbias ib_ota ib_cmfb vcm bias_ok vref avdd vss bias

* reset switches and level shifters
Xswitch fb_reset ready bias_ok sum_p sum_n ota_p ota_n vcm avdd dvdd vss fb_switch

* output gates, open while the pins are held through a refresh
* The feedback and the CMFB sense stay on the OTA side, so the loops never see the pins.
Xout pin_hold ota_p ota_n outp outn avdd dvdd vss out_switch

.ends olodac
