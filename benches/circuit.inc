* whole circuit with its logic, supplies and loads

* Decks that run several circuits side by side give each its own supplies, so
* one circuit's supply current does not kick another.
.subckt circuit clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ hold slew0 slew1 slew2 outp outn refresh pin_hold bias_ok

* supplies through their source impedance
vavdd avdd_src 0 pwl(0 0 100n {vdd})
ravdd avdd_src avdd_l 0.5
lavdd avdd_l avdd 1n
vdvdd dvdd_src 0 pwl(0 0 50n {dvdd})
rdvdd dvdd_src dvdd_l 1
ldvdd dvdd_l dvdd 1n
vvref vref_src 0 pwl(0 0 50n 1.0)
rvref vref_src vref_l 2
lvref vref_l vref 2n

* logic
xctrl clk rst_n ready code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ hold slew0 slew1 slew2
+ drive_p0 drive_p1 drive_p2 drive_p3 drive_p4 drive_p5 drive_p6 drive_p7 drive_p8 drive_p9 drive_p10
+ drive_p11 drive_p12 drive_p13 drive_p14 drive_p15 drive_p16 drive_p17 drive_p18 drive_p19 drive_p20
+ drive_n0 drive_n1 drive_n2 drive_n3 drive_n4 drive_n5 drive_n6 drive_n7 drive_n8 drive_n9 drive_n10
+ drive_n11 drive_n12 drive_n13 drive_n14 drive_n15 drive_n16 drive_n17 drive_n18 drive_n19 drive_n20
+ fb_reset refresh pin_hold 0 ctrl

* whole circuit
xdut
+ drive_p0 drive_p1 drive_p2 drive_p3 drive_p4 drive_p5 drive_p6 drive_p7 drive_p8 drive_p9 drive_p10
+ drive_p11 drive_p12 drive_p13 drive_p14 drive_p15 drive_p16 drive_p17 drive_p18 drive_p19 drive_p20
+ drive_n0 drive_n1 drive_n2 drive_n3 drive_n4 drive_n5 drive_n6 drive_n7 drive_n8 drive_n9 drive_n10
+ drive_n11 drive_n12 drive_n13 drive_n14 drive_n15 drive_n16 drive_n17 drive_n18 drive_n19 drive_n20
+ fb_reset pin_hold ready bias_ok outp outn vref avdd dvdd 0 olodac

* logic input on ready
xcready ready 0 cap_cmim w=5u l=5u

* next stage, 2 pF per side
xclp outp 0 cap_cmim w=36.5u l=36.5u
xcln outn 0 cap_cmim w=36.5u l=36.5u
.ends circuit
