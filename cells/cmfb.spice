* Common-mode feedback amplifier

.subckt cmfb outp outn vref cmc ibias avdd vss

* Output sense at 14/33
* The capacitive ratio is set near the resistive one, with the resistors' own
* capacitance and the pair's gate counted, so a common-mode step reaches the
* pair at once. XCB is set for a flat transfer at ss_cold, where the divider's
* time constant is longest; the transfer is least flat at ff_hot.
XRP outp sense vss rhigh w=0.5u l=200u b=10        ; about 6.5 MOhm per side, a lower value costs OTA gain
XRN outn sense vss rhigh w=0.5u l=200u b=10        ; matched to XRP
XRB1 sense vss vss rhigh w=0.5u l=147.206u b=10    ; with XRB2, 14/19 of XRP in parallel with XRN
XRB2 sense vss vss rhigh w=0.5u l=147.206u b=10    ; two long units match better than one short one
XCP outp sense cap_cmim w=10.6u l=10.6u            ; 0.17 pF, with XCCP no more load per output than before
XCN outn sense cap_cmim w=10.6u l=10.6u            ; matched to XCP
XCB sense vss cap_cmim w=5.5u l=5.5u               ; flat within 0.6 % at ss_cold, 4.5 % at tt, 9.3 % at ff_hot

* Reference at 0.7 vref
* The tap has the same resistance and capacitance as the sense node. Both pair
* gates take charge from avdd through their gate-to-well capacitance while the
* supply ramps, and the two nodes then lose it at the same rate. A plain RC
* filter from vref left the common mode tens of mV low for several us after
* power-up at ss_cold.
XRA vref ref vss rhigh w=0.5u l=133.2u b=4         ; 0.3 of the divider, about 2.2 MOhm
XRC ref vss vss rhigh w=0.5u l=141.234u b=10       ; 0.7 of the divider, tap resistance equal to that of the sense
XCA vref ref cap_cmim w=19.7u l=19.7u              ; compensates the divider, flat within 2.1 % at every corner
XCC ref vss cap_cmim w=6.3u l=6.3u                 ; brings the tap capacitance to that of the sense

* Tail
XNB0 ibias ibias vss vss sg13_hv_nmos w=4u l=2u ng=2      ; unit mirror device, same as in the OTA
XNM pbias ibias vss vss sg13_hv_nmos w=0.5u l=2u          ; about 1.7 uA at tt, a small pair gm keeps the Miller loop stable
XPB pbias pbias avdd avdd sg13_hv_pmos w=4u l=2u ng=2     ; PMOS reference
XPT tail pbias avdd avdd sg13_hv_pmos w=4u l=2u ng=2      ; copy of XPB

* Sense pair
* PMOS, because the sense and the reference sit at 0.7 V.
XP1 drain1 sense tail avdd sg13_hv_pmos w=20u l=2u ng=4   ; gate small beside the sense capacitance
XP2 cmc ref tail avdd sg13_hv_pmos w=20u l=2u ng=4        ; matched to XP1

* Mirror load
* A rising common mode steers the tail into XP2 and raises cmc, a
* high-impedance node that sets the OTA's controlled sinks.
XN4 drain1 drain1 vss vss sg13_hv_nmos w=2u l=16u         ; long for a low gm beside the pair
XN3 cmc drain1 vss vss sg13_hv_nmos w=2u l=16u            ; matched to XN4

* Clamp
* In normal operation cmc sits within 40 mV of ibias and XP5 is off. At
* power-up and at the refresh kick it bounds cmc one PMOS threshold above
* ibias, 1.45 to 1.75 V over the corners, where each controlled sink carries
* about 1 mA.
XP5 vss ibias cmc cmc sg13_hv_pmos w=4u l=0.5u            ; short and wide, small overdrive at the bound

* Miller compensation
XCCP outp cmc cap_cmim w=12u l=12u                        ; about 0.22 pF per side, 71 deg of common-mode margin at worst
XCCN outn cmc cap_cmim w=12u l=12u                        ; matched to XCCP

* Estimated wiring loads
Cwcmc cmc vss 30f
Cwsense sense vss 10f
Cwref ref vss 10f

.ends cmfb
