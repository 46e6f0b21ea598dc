* Folded-cascode fully differential OTA

.subckt ota inp inn outp outn cmc ibias avdd vss

* Reference and bias mirrors
XNB0 ibias ibias vss vss sg13_hv_nmos w=4u l=2u ng=2      ; unit mirror device, 1 x Iref, long L for matching, port sits near 0.9 V
XNB1 nb1 ibias vss vss sg13_hv_nmos w=8u l=2u ng=4        ; 2 x Iref for the PMOS reference
XNB1C vbp vbnc nb1 vss sg13_hv_nmos w=10u l=1u ng=2       ; cascode, same current density as XN7 so XNB1 sees the sink drain voltage
XNB2 vbpc ibias vss vss sg13_hv_nmos w=4u l=2u ng=2       ; 1 x Iref into the PMOS cascode diode

* Cascode bias diodes
XPB2 vbpc vbpc avdd avdd sg13_hv_pmos w=3u l=2u ng=1      ; W/L set for about 0.3 V across the folding sources at tt
XPB3 vbnc vbpc avdd avdd sg13_hv_pmos w=3u l=2u ng=1      ; copy of XPB2, feeds the NMOS cascode diode
XNB3 vbnc vbnc vss vss sg13_hv_nmos w=1u l=3u ng=1        ; W/L set for 0.3 to 0.6 V across the sinks over the corners

* Cascoded PMOS reference
XPB1 pb1 vbp avdd avdd sg13_hv_pmos w=24u l=1u ng=6       ; 1/20 of XP3, same density
XPB1C vbp vbpc pb1 avdd sg13_hv_pmos w=28u l=1u ng=4      ; same density as XP5 so XPB1 copies the folding-node voltage

* Tail
XNT tail ibias vss vss sg13_hv_nmos w=144u l=2u ng=36     ; 36 x Iref, over 200 uA at ss_cold for 100 uA of slew current per output

* Input pair
XN1 foldn inp tail vss sg13_hv_nmos w=120u l=0.6u ng=15   ; moderate inversion for gm, about 0.16 pF of gate per side
XN2 foldp inn tail vss sg13_hv_nmos w=120u l=0.6u ng=15   ; matched to XN1

* Folding sources
XP3 foldn vbp avdd avdd sg13_hv_pmos w=480u l=1u ng=120   ; 40 x Iref, 1.1 x tail, wide for a low saturation voltage at 3.0 V
XP4 foldp vbp avdd avdd sg13_hv_pmos w=480u l=1u ng=120   ; matched to XP3

* PMOS cascodes
XP5 outn vbpc foldn avdd sg13_hv_pmos w=320u l=1u ng=80   ; wide for output headroom up to 2.15 V at 3.0 V
XP6 outp vbpc foldp avdd sg13_hv_pmos w=320u l=1u ng=80   ; matched to XP5

* NMOS cascodes
XN7 outn vbnc sinkn vss sg13_hv_nmos w=120u l=1u ng=30    ; wide for output headroom down to 1.15 V at ff_hot
XN8 outp vbnc sinkp vss sg13_hv_nmos w=120u l=1u ng=30    ; matched to XN7

* Fixed sinks
XN9 sinkn ibias vss vss sg13_hv_nmos w=32u l=2u ng=8      ; 8 x Iref, the part of the sink that is not controlled
XN10 sinkp ibias vss vss sg13_hv_nmos w=32u l=2u ng=8     ; matched to XN9

* Controlled sinks
* The CMFB servoes these through its high-impedance output, so their current at
* balance follows the rest of the output node, not their size. A rising cmc
* raises the sink current and lowers the output common mode.
XN11 sinkn cmc vss vss sg13_hv_nmos w=56u l=2u ng=14      ; about 14 x Iref at balance, long for output resistance
XN12 sinkp cmc vss vss sg13_hv_nmos w=56u l=2u ng=14      ; matched to XN11

* Estimated wiring loads
Cwfoldn foldn vss 30f
Cwfoldp foldp vss 30f
Cwsinkn sinkn vss 15f
Cwsinkp sinkp vss 15f
Cwoutn outn vss 20f
Cwoutp outp vss 20f
Cwtail tail vss 20f

.ends ota
