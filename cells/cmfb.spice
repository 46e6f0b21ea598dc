* Common-mode feedback amplifier

.subckt cmfb outp outn vcm cmc ibias avdd vss

* Output averaging
* The resistors load each output with about 6.5 MOhm, and a lower value costs OTA gain.
XRP outp sense vss rhigh w=0.5u l=200u b=10    ; 11 segments, about 6.5 MOhm at tt
XRN outn sense vss rhigh w=0.5u l=200u b=10    ; matched to XRP
XCP outp sense cap_cmim w=8u l=8u              ; about 0.1 pF, keeps the sense flat above the RC corner
XCN outn sense cap_cmim w=8u l=8u              ; matched to XCP

* Reference and tail
XNB0 ibias ibias vss vss sg13_hv_nmos w=4u l=2u ng=2      ; unit mirror device, same as in the OTA
XNT tail ibias vss vss sg13_hv_nmos w=16u l=2u ng=8       ; 4 x Iref

* Sense pair
XN1 drain1 sense tail vss sg13_hv_nmos w=40u l=1u ng=8    ; near weak inversion for the highest gm per current
XN2 drain2 vcm tail vss sg13_hv_nmos w=40u l=1u ng=8      ; matched to XN1

* PMOS loads and mirror
XP1 drain1 drain1 avdd avdd sg13_hv_pmos w=10u l=1u ng=2  ; diode load, keeps drain1 a low-impedance node
XP2 drain2 drain2 avdd avdd sg13_hv_pmos w=10u l=1u ng=2  ; balances XP1
XP3 cmc drain1 avdd avdd sg13_hv_pmos w=10u l=1u ng=2     ; 1:1 copy of the sense-side current

* Output diode
XN3 cmc cmc vss vss sg13_hv_nmos w=8u l=2u ng=2           ; reference of the OTA's controlled sinks, same L

* Estimated wiring loads
Cwcmc cmc vss 30f
Cwsense sense vss 10f

.ends cmfb
