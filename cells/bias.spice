* OLODAC bias cell

.subckt bias ib_ota ib_cmfb vcm bias_ok vref avdd vss

* constant-gm core
xn_diode nb nb vss vss sg13_hv_nmos w=20u l=2u ng=2 ; near weak inversion at 5 uA, so the current is close to PTAT
xn_ratio pc nb source vss sg13_hv_nmos w=160u l=2u ng=16 ; eight times the diode
* 5-unit core resistor, sets 10 uA out at tt
xr_core1 source core1 vss rppd w=2u l=27u
xr_core2 core1 core2 vss rppd w=2u l=27u
xr_core3 core2 core3 vss rppd w=2u l=27u
xr_core4 core3 core4 vss rppd w=2u l=27u
xr_core5 core4 vss vss rppd w=2u l=27u
xp_core mirror_core pg avdd avdd sg13_hv_pmos w=8u l=2u ; unit mirror of 5 uA, long for output resistance
xpc_core pg pc mirror_core mirror_core sg13_hv_pmos w=8u l=1u ; unit cascode, body on its source
xr_cascode pg pc vss rhigh w=0.5u l=25u ; about 70 kOhm holds 0.3 V across the mirror devices
xp_diode mirror_diode pg avdd avdd sg13_hv_pmos w=8u l=2u ; unit mirror
xpc_diode nb pc mirror_diode mirror_diode sg13_hv_pmos w=8u l=1u ; unit cascode
xc_pg avdd pg cap_cmim w=20u l=20u ; 0.6 pF keeps the mirror gates on avdd during a ramp and against ripple
xc_nb nb vss cap_cmim w=20u l=20u ; 0.6 pF filters the NMOS gate line

* start-up
xp_start_pull start vss avdd avdd sg13_hv_pmos w=0.3u l=50u ; weak pull-up, well under 1 uA
xn_start_sense start nb vss vss sg13_hv_nmos w=10u l=1u ; overrides the pull-up once nb is up
xn_start pg start nb vss sg13_hv_nmos w=2u l=1u ; injects from the PMOS gate line into nb while the core is dead

* output mirrors
xp_ota mirror_ota pg avdd avdd sg13_hv_pmos w=16u l=2u ng=2 ; two units for 10 uA
xpc_ota ib_ota pc mirror_ota mirror_ota sg13_hv_pmos w=16u l=1u ng=2 ; two units, flat to avdd - 0.7 V
xp_cmfb mirror_cmfb pg avdd avdd sg13_hv_pmos w=16u l=2u ng=2 ; two units for 10 uA
xpc_cmfb ib_cmfb pc mirror_cmfb mirror_cmfb sg13_hv_pmos w=16u l=1u ng=2 ; two units

* current detector
xp_detect mirror_detect pg avdd avdd sg13_hv_pmos w=8u l=2u ; one unit of the core current
xpc_detect detect pc mirror_detect mirror_detect sg13_hv_pmos w=8u l=1u ; unit cascode
xn_detect detect nb detect_source vss sg13_hv_nmos w=100u l=2u ng=10 ; five diode units put the trips near 40 % of the core current
* 9 core units, of which the bottom one is shorted while the flag is bad
xr_detect1 detect_source detect1 vss rppd w=2u l=27u
xr_detect2 detect1 detect2 vss rppd w=2u l=27u
xr_detect3 detect2 detect3 vss rppd w=2u l=27u
xr_detect4 detect3 detect4 vss rppd w=2u l=27u
xr_detect5 detect4 detect5 vss rppd w=2u l=27u
xr_detect6 detect5 detect6 vss rppd w=2u l=27u
xr_detect7 detect6 detect7 vss rppd w=2u l=27u
xr_detect8 detect7 detect8 vss rppd w=2u l=27u
xr_detect9 detect8 vss vss rppd w=2u l=27u
xn_hyst_detect detect8 detect_b vss vss sg13_hv_nmos w=2u l=0.45u ; small against the unit, so the rising trip sits 12 % above the falling one
xc_detect detect vss cap_cmim w=4u l=4u ; 24 fF holds detect well under the flag threshold during a ramp, and a larger one delays bias_ok

* current flag
* The flag is a plain inverter with its hysteresis in the detector above. A latch
* here flipped inside one long time step and stopped the solver on some mismatch draws.
xp_flag detect_b detect avdd avdd sg13_hv_pmos w=0.3u l=2u ; long and weak, puts the threshold on detect near 0.9 V
xn_flag detect_b detect vss vss sg13_hv_nmos w=1u l=1u ; long, keeps the detect_b edge near 0.2 V/ns
xc_flag avdd detect_b cap_cmim w=5u l=5u ; 40 fF to avdd holds the flag bad during a ramp and slows its edge

* supply divider, units of about 74 kOhm for 1.9 uA at 3.3 V
* 9 of 24 units put vref on sense at 2.67 V. With supply_b high the bottom unit is
* shorted, 8 of 23, so sense reaches vref only at 2.87 V.
xr_sense1 avdd sense1 vss rhigh w=1u l=50u
xr_sense2 sense1 sense2 vss rhigh w=1u l=50u
xr_sense3 sense2 sense3 vss rhigh w=1u l=50u
xr_sense4 sense3 sense4 vss rhigh w=1u l=50u
xr_sense5 sense4 sense5 vss rhigh w=1u l=50u
xr_sense6 sense5 sense6 vss rhigh w=1u l=50u
xr_sense7 sense6 sense7 vss rhigh w=1u l=50u
xr_sense8 sense7 sense8 vss rhigh w=1u l=50u
xr_sense9 sense8 sense9 vss rhigh w=1u l=50u
xr_sense10 sense9 sense10 vss rhigh w=1u l=50u
xr_sense11 sense10 sense11 vss rhigh w=1u l=50u
xr_sense12 sense11 sense12 vss rhigh w=1u l=50u
xr_sense13 sense12 sense13 vss rhigh w=1u l=50u
xr_sense14 sense13 sense14 vss rhigh w=1u l=50u
xr_sense15 sense14 sense vss rhigh w=1u l=50u
xr_sense16 sense sense16 vss rhigh w=1u l=50u
xr_sense17 sense16 sense17 vss rhigh w=1u l=50u
xr_sense18 sense17 sense18 vss rhigh w=1u l=50u
xr_sense19 sense18 sense19 vss rhigh w=1u l=50u
xr_sense20 sense19 sense20 vss rhigh w=1u l=50u
xr_sense21 sense20 sense21 vss rhigh w=1u l=50u
xr_sense22 sense21 sense22 vss rhigh w=1u l=50u
xr_sense23 sense22 sense23 vss rhigh w=1u l=50u
xr_sense24 sense23 vss vss rhigh w=1u l=50u
xn_hyst sense23 supply_b vss vss sg13_hv_nmos w=2u l=0.45u ; a few kOhm against the unit

* supply comparator
xp_comp_tail comp_tail pg avdd avdd sg13_hv_pmos w=8u l=2u ; one unit, 5 uA, no cascode to keep headroom at 2.6 V
xp_comp_sense comp_diode sense comp_tail comp_tail sg13_hv_pmos w=10u l=2u ; PMOS pair because both inputs sit near 1.0 V
xp_comp_ref comp_out vref comp_tail comp_tail sg13_hv_pmos w=10u l=2u ; matched to the sense side
xn_comp_diode comp_diode comp_diode vss vss sg13_hv_nmos w=4u l=2u ; mirror load
xn_comp_load comp_out comp_diode vss vss sg13_hv_nmos w=4u l=2u ; matched load
xp_comp_pull supply_b pg avdd avdd sg13_hv_pmos w=8u l=2u ; one unit, 5 uA
xn_comp_gain supply_b comp_out vss vss sg13_hv_nmos w=8u l=2u ; twice the load at twice the current, no systematic offset

* bias_ok when both flags are good
xp_ok1 ok_mid detect_b avdd avdd sg13_hv_pmos w=4u l=0.4u ; series pair, drives the down shifter
xp_ok2 bias_ok supply_b ok_mid avdd sg13_hv_pmos w=4u l=0.4u ; series pair
xn_ok1 bias_ok detect_b vss vss sg13_hv_nmos w=1u l=0.45u ; minimum
xn_ok2 bias_ok supply_b vss vss sg13_hv_nmos w=1u l=0.45u ; minimum
xc_ok bias_ok vss cap_cmim w=5u l=5u ; 40 fF holds bias_ok low against the down shifter's coupling from dvdd while avdd is low

* vcm amplifier
xp_tail mirror_tail pg avdd avdd sg13_hv_pmos w=16u l=2u ng=2 ; two units, 10 uA tail
xpc_tail tail pc mirror_tail mirror_tail sg13_hv_pmos w=16u l=1u ng=2 ; cascoded for ripple
xp_in_feedback first_diode feedback tail tail sg13_hv_pmos w=10u l=2u ; PMOS pair because the inputs sit at 1.0 V
xp_in_ref first vref tail tail sg13_hv_pmos w=10u l=2u ; matched to the feedback side
xn_load_diode first_diode first_diode vss vss sg13_hv_nmos w=4u l=2u ; same density as the output device
xn_load first first_diode vss vss sg13_hv_nmos w=4u l=2u ; matched load
xn_out vcm first vss vss sg13_hv_nmos w=16u l=2u ng=4 ; four loads for 20 uA, no systematic offset
xp_source mirror_source pg avdd avdd sg13_hv_pmos w=32u l=2u ng=4 ; four units, 20 uA output stage
xpc_source vcm pc mirror_source mirror_source sg13_hv_pmos w=32u l=1u ng=4 ; four units
xr_zero first zero vss rppd w=1u l=40u ; about 10 kOhm moves the Miller zero into the left half plane
xc_comp vcm zero cap_cmim w=36u l=36u ; 2 pF Miller capacitor
xc_vcm vcm vss cap_cmim w=52u l=52u ; 4 pF absorbs the switch charge kicks
* upper string, 13 of 33 units give the gain of 1.65
xr_upper1 vcm upper1 vss rhigh w=1u l=10u
xr_upper2 upper1 upper2 vss rhigh w=1u l=10u
xr_upper3 upper2 upper3 vss rhigh w=1u l=10u
xr_upper4 upper3 upper4 vss rhigh w=1u l=10u
xr_upper5 upper4 upper5 vss rhigh w=1u l=10u
xr_upper6 upper5 upper6 vss rhigh w=1u l=10u
xr_upper7 upper6 upper7 vss rhigh w=1u l=10u
xr_upper8 upper7 upper8 vss rhigh w=1u l=10u
xr_upper9 upper8 upper9 vss rhigh w=1u l=10u
xr_upper10 upper9 upper10 vss rhigh w=1u l=10u
xr_upper11 upper10 upper11 vss rhigh w=1u l=10u
xr_upper12 upper11 upper12 vss rhigh w=1u l=10u
xr_upper13 upper12 feedback vss rhigh w=1u l=10u
* lower string, 20 of 33 units, about 3.5 uA in the ladder
xr_lower1 feedback lower1 vss rhigh w=1u l=10u
xr_lower2 lower1 lower2 vss rhigh w=1u l=10u
xr_lower3 lower2 lower3 vss rhigh w=1u l=10u
xr_lower4 lower3 lower4 vss rhigh w=1u l=10u
xr_lower5 lower4 lower5 vss rhigh w=1u l=10u
xr_lower6 lower5 lower6 vss rhigh w=1u l=10u
xr_lower7 lower6 lower7 vss rhigh w=1u l=10u
xr_lower8 lower7 lower8 vss rhigh w=1u l=10u
xr_lower9 lower8 lower9 vss rhigh w=1u l=10u
xr_lower10 lower9 lower10 vss rhigh w=1u l=10u
xr_lower11 lower10 lower11 vss rhigh w=1u l=10u
xr_lower12 lower11 lower12 vss rhigh w=1u l=10u
xr_lower13 lower12 lower13 vss rhigh w=1u l=10u
xr_lower14 lower13 lower14 vss rhigh w=1u l=10u
xr_lower15 lower14 lower15 vss rhigh w=1u l=10u
xr_lower16 lower15 lower16 vss rhigh w=1u l=10u
xr_lower17 lower16 lower17 vss rhigh w=1u l=10u
xr_lower18 lower17 lower18 vss rhigh w=1u l=10u
xr_lower19 lower18 lower19 vss rhigh w=1u l=10u
xr_lower20 lower19 vss vss rhigh w=1u l=10u

.ends bias
