* OLODAC feedback reset switch

.subckt fb_switch fb_reset ready bias_ok sum_p sum_n outp outn vcm avdd dvdd vss

* buffer fb_reset on dvdd
xp_in1 reset_b fb_reset dvdd dvdd sg13_lv_pmos w=1u l=0.13u ; a few fF on the logic output
xn_in1 reset_b fb_reset vss vss sg13_lv_nmos w=0.5u l=0.13u ; a few fF on the logic output
xp_in2 reset_lv reset_b dvdd dvdd sg13_lv_pmos w=2u l=0.13u ; drives one shifter input
xn_in2 reset_lv reset_b vss vss sg13_lv_nmos w=1u l=0.13u ; drives one shifter input

* shift fb_reset up to avdd
xn_up1 latch_b reset_lv vss vss sg13_hv_nmos w=6u l=0.45u ; wide, so 1.08 V on the gate at ss and -40 C wins
xn_up2 latch reset_b vss vss sg13_hv_nmos w=6u l=0.45u ; wide, so 1.08 V on the gate at ss and -40 C wins
xp_up1 latch_b latch avdd avdd sg13_hv_pmos w=0.5u l=1u ; long, weak against the pull-down
xp_up2 latch latch_b avdd avdd sg13_hv_pmos w=0.5u l=1u ; long, weak against the pull-down

* drive the closing phase
xp_on1 on_b latch avdd avdd sg13_hv_pmos w=2u l=0.4u ; light load on the latch
xn_on1 on_b latch vss vss sg13_hv_nmos w=1u l=0.45u ; light load on the latch
xp_on2 close on_b avdd avdd sg13_hv_pmos w=8u l=0.4u ; drives about 0.2 pF of switch gates
xn_on2 close on_b vss vss sg13_hv_nmos w=4u l=0.45u ; drives about 0.2 pF of switch gates

* drive the opening phase
xp_off1 off_b latch_b avdd avdd sg13_hv_pmos w=2u l=0.4u ; light load on the latch
xn_off1 off_b latch_b vss vss sg13_hv_nmos w=1u l=0.45u ; light load on the latch
xp_off2 close_b off_b avdd avdd sg13_hv_pmos w=8u l=0.4u ; drives about 0.2 pF of switch gates
xn_off2 close_b off_b vss vss sg13_hv_nmos w=4u l=0.45u ; drives about 0.2 pF of switch gates

* P side T-switch
* The switch on the summing node is an NMOS alone. A PMOS there needs its well on
* the middle node to keep its leakage low, and then each code step that kicks the
* summing node 0.3 V above vcm forward-biases its drain junction, which at 125 C
* stores up to 0.3 LSB until the next refresh.
xn_p1 sum_p close mid_p vss sg13_hv_nmos w=16u l=0.45u ng=2 ; passes the 1.65 V reset level at 3.0 V and -40 C
xn_p2 mid_p close outn vss sg13_hv_nmos w=12u l=0.45u ng=2 ; wider, its charge goes to outn and vcm
xp_p2 mid_p close_b outn avdd sg13_hv_pmos w=24u l=0.4u ng=4 ; wider: the whole switch reads 458 Ohm at tt and 1136 Ohm at ss, 3.0 V, 125 C (margins bench), 7.5 ns with the 6.6 pF summing node
xn_p3 mid_p close_b vcm vss sg13_hv_nmos w=1u l=0.45u ; small, only holds the middle node
xp_p3 mid_p close vcm avdd sg13_hv_pmos w=1u l=0.4u ; small, only holds the middle node

* N side T-switch
xn_n1 sum_n close mid_n vss sg13_hv_nmos w=16u l=0.45u ng=2 ; same as the P side
xn_n2 mid_n close outp vss sg13_hv_nmos w=12u l=0.45u ng=2 ; same as the P side
xp_n2 mid_n close_b outp avdd sg13_hv_pmos w=24u l=0.4u ng=4 ; same as the P side
xn_n3 mid_n close_b vcm vss sg13_hv_nmos w=1u l=0.45u ; same as the P side
xp_n3 mid_n close vcm avdd sg13_hv_pmos w=1u l=0.4u ; same as the P side

* shift bias_ok down to dvdd
xp_down ready_b bias_ok dvdd dvdd sg13_hv_pmos w=2u l=0.4u ; hv because its gate sees avdd
xn_down ready_b bias_ok vss vss sg13_hv_nmos w=1u l=0.45u ; hv because its gate sees avdd
xp_ready ready ready_b dvdd dvdd sg13_lv_pmos w=1u l=0.13u ; drives one logic input
xn_ready ready ready_b vss vss sg13_lv_nmos w=0.5u l=0.13u ; drives one logic input

.ends fb_switch
