* Common-mode feedback amplifier

.subckt cmfb outp outn vcm cmc ibias avdd vss

* Output averaging
* The sense is a compensated divider from the outputs to vss. Its capacitive
* ratio must equal its resistive ratio of 1/2, or the common mode recovers with
* a doublet of about 2.5 us. XCB makes up the bottom capacitance together with
* the sense pair's gates and the resistors' own substrate capacitance, which
* alone is about 0.2 pF.
XRP outp sense vss rhigh w=0.5u l=200u b=10    ; 11 segments, about 6.5 MOhm at tt, a lower value costs OTA gain
XRN outn sense vss rhigh w=0.5u l=200u b=10    ; matched to XRP
XRB1 sense vss vss rhigh w=0.5u l=200u b=10    ; with XRB2, equal to XRP in parallel with XRN
XRB2 sense vss vss rhigh w=0.5u l=200u b=10    ; matched to XRB1
XCP outp sense cap_cmim w=16u l=16u            ; about 0.4 pF, large beside the parasitics at sense
XCN outn sense cap_cmim w=16u l=16u            ; matched to XCP
XCB sense vss cap_cmim w=12u l=12u             ; flat transfer within 4.5 % at every corner

* Reference at half of vcm
* A replica of the sense divider with vcm in place of both outputs, so that the
* pair compares the two at every frequency and vcm's own settling after
* power-up passes straight to the output common mode.
XRR1 vcm ref vss rhigh w=0.5u l=200u b=10      ; matched to XRP
XRR2 vcm ref vss rhigh w=0.5u l=200u b=10      ; matched to XRP
XRR3 ref vss vss rhigh w=0.5u l=200u b=10      ; matched to XRB1
XRR4 ref vss vss rhigh w=0.5u l=200u b=10      ; matched to XRB1
XCRP vcm ref cap_cmim w=16u l=16u              ; matched to XCP
XCRN vcm ref cap_cmim w=16u l=16u              ; matched to XCN
XCRB ref vss cap_cmim w=12u l=12u              ; matched to XCB

* Reference and tail
* At balance the OTA's sinks need less controlled current than the nominal
* 14 x Iref, and the sense pair's gain is too low to absorb the difference, so
* the tail is cut to 0.95 of 4 x Iref, which centres the output common mode.
XNB0 ibias ibias vss vss sg13_hv_nmos w=4u l=2u ng=2      ; unit mirror device, same as in the OTA
XNM pbias ibias vss vss sg13_hv_nmos w=3.8u l=2u ng=2     ; 0.95 x Iref into the PMOS reference
XPB pbias pbias avdd avdd sg13_hv_pmos w=4u l=2u ng=2     ; PMOS reference
XPT tail pbias avdd avdd sg13_hv_pmos w=16u l=2u ng=8     ; 4 x the PMOS reference

* Sense pair
* PMOS, because the sense and the reference sit near 0.83 V.
XP1 drain1 sense tail avdd sg13_hv_pmos w=60u l=1u ng=12  ; near weak inversion for gm, gate capacitance counted in XCB
XP2 cmc ref tail avdd sg13_hv_pmos w=60u l=1u ng=12       ; matched to XP1

* Loads
* A rising common mode steers the tail into XP2 and raises cmc.
XN4 drain1 drain1 vss vss sg13_hv_nmos w=8u l=2u ng=2     ; matches the drain of XP1 to that of XP2
XN3 cmc cmc vss vss sg13_hv_nmos w=8u l=2u ng=2           ; output diode, reference of the OTA's controlled sinks, same L

* Estimated wiring loads
Cwcmc cmc vss 30f
Cwsense sense vss 10f
Cwref ref vss 10f

.ends cmfb
