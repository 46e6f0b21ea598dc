* OLODAC output hold switch

.subckt out_switch pin_hold ota_p ota_n pin_p pin_n avdd dvdd vss

* buffer pin_hold on dvdd
xp_in1 hold_b pin_hold dvdd dvdd sg13_lv_pmos w=1u l=0.13u ; a few fF behind the 1 kOhm of the logic output
xn_in1 hold_b pin_hold vss vss sg13_lv_nmos w=0.5u l=0.13u ; a few fF behind the 1 kOhm of the logic output
xp_in2 hold_lv hold_b dvdd dvdd sg13_lv_pmos w=2u l=0.13u ; drives one shifter input
xn_in2 hold_lv hold_b vss vss sg13_lv_nmos w=1u l=0.13u ; drives one shifter input

* shift pin_hold up to avdd
* With pin_hold low, latch sits at 0 V and latch_b at avdd. DVDD is up before
* AVDD, so xn_up2 holds latch low through the AVDD ramp and the gates come up closed.
xn_up1 latch_b hold_lv vss vss sg13_hv_nmos w=6u l=0.45u ; wide, so 1.08 V on the gate at ss and -40 C wins
xn_up2 latch hold_b vss vss sg13_hv_nmos w=6u l=0.45u ; wide, so 1.08 V on the gate at ss and -40 C wins
xp_up1 latch_b latch avdd avdd sg13_hv_pmos w=0.5u l=1u ; long, weak against the pull-down
xp_up2 latch latch_b avdd avdd sg13_hv_pmos w=0.5u l=1u ; long, weak against the pull-down

* Take both gate phases from latch_b
* latch rises only through the weak latch PMOS, so a chain from it would open
* the PMOS gates well after the NMOS gates. latch_b falls through the wide NMOS
* at the start of every opening.
xp_pre1 on_b latch_b avdd avdd sg13_hv_pmos w=1u l=0.4u ; light load on the latch
xn_pre1 on_b latch_b vss vss sg13_hv_nmos w=0.5u l=0.45u ; light load on the latch
xp_pre2 off_b on_b avdd avdd sg13_hv_pmos w=1u l=0.4u ; short, the PMOS phase lags by one small stage
xn_pre2 off_b on_b vss vss sg13_hv_nmos w=0.5u l=0.45u ; short, the PMOS phase lags by one small stage

* Keep the opening edges near 2 ns
* The dummies take their whole channel charge from the pin, while a slower main
* gate returns more of its own to the OTA side. With both edges twice as slow
* the common-mode step grows from 0.5 mV to 1.5 mV at ff and 125 C.
xp_close close on_b avdd avdd sg13_hv_pmos w=1u l=2u ; closing edge, not critical
xn_close close on_b vss vss sg13_hv_nmos w=0.5u l=2u ; NMOS gates fall in 1.0 to 2.1 ns (10 to 90 %)
xp_open close_b off_b avdd avdd sg13_hv_pmos w=1.5u l=2u ; PMOS gates rise in 1.8 to 2.8 ns (10 to 90 %)
xn_open close_b off_b vss vss sg13_hv_nmos w=0.5u l=2u ; closing edge, not critical

* P side gate
xn_p ota_p close pin_p vss sg13_hv_nmos w=5.5u l=0.45u ; carries the low end, with xp_p 918 Ohm worst (ss, 3.0 V, 125 C, 1.65 V)
xp_p ota_p close_b pin_p avdd sg13_hv_pmos w=13u l=0.4u ; carries the high end, where the NMOS has under 0.9 V of gate drive
xn_pd pin_p close_b pin_p vss sg13_hv_nmos w=2.75u l=0.45u ; half of xn_p, takes back its channel charge
xp_pd pin_p close pin_p avdd sg13_hv_pmos w=6.5u l=0.4u ; half of xp_p, takes back its channel charge

* N side gate
xn_n ota_n close pin_n vss sg13_hv_nmos w=5.5u l=0.45u ; same as the P side
xp_n ota_n close_b pin_n avdd sg13_hv_pmos w=13u l=0.4u ; same as the P side
xn_nd pin_n close_b pin_n vss sg13_hv_nmos w=2.75u l=0.45u ; same as the P side
xp_nd pin_n close pin_n avdd sg13_hv_pmos w=6.5u l=0.4u ; same as the P side

.ends out_switch
