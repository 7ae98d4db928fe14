.subckt rontemp_frontend vdd vss ip_int ic_int iref_d1 iref_d2 iref_dc iref_ri iref_rc
+ ibq0 ibq1 ibq2 ibq3 ibq4 ibq5 ibq6 ibq7 ibq8 ibq9 ibq10 ibq11 ibq12
+ ib_int1 ib_int2 ib_rint ib_cmp ib_sw

* DELTA-VBE CORE
* I_P = dVbe/R1 and I_C = Vbe/R2, about 5 uA each at 27 C
XR1 b x vss rppd w=1u l=42u ; 11 kOhm, 54 mV at 5 uA
XR2 c vss vss rppd w=1u l=512u ; 133 kOhm, set by a temperature sweep to centre d on -40 to 125 C

* Every collector is tied to its base, so Vce stays at Vbe (below 0.9 V)
XQ1 a a vss vss npn13G2 Nx=1 ; unit
* Eight-fold device as eight separate unit transistors
XQ2 x x vss vss npn13G2 Nx=1
XQ3 x x vss vss npn13G2 Nx=1
XQ4 x x vss vss npn13G2 Nx=1
XQ5 x x vss vss npn13G2 Nx=1
XQ6 x x vss vss npn13G2 Nx=1
XQ7 x x vss vss npn13G2 Nx=1
XQ8 x x vss vss npn13G2 Nx=1
XQ9 x x vss vss npn13G2 Nx=1

* Core sources, 5 uA each with 0.2 V across the rppd so that the a and b currents match
XMPA a vgp spa vdd sg13_hv_pmos w=8u l=4u ng=2
XRPA vdd spa vss rppd w=2u l=308u
XMPB b vgp spb vdd sg13_hv_pmos w=8u l=4u ng=2
XRPB vdd spb vss rppd w=2u l=308u
XMPC c vgc spc vdd sg13_hv_pmos w=8u l=4u ng=2
XRPC vdd spc vss rppd w=2u l=308u

* LEVEL SHIFT
* PMOS followers lift Vbe (0.5 to 0.9 V) to the NMOS pairs' input range. Short L keeps their
* pole well above the loop bandwidth; each runs on a half-size PTAT source of 1.25 uA.
XMFA vss a fa fa sg13_hv_pmos w=4u l=1u
XMFB vss b fb fb sg13_hv_pmos w=4u l=1u
XMFC vss c fc fc sg13_hv_pmos w=4u l=1u
XMSA fa vgp ssa vdd sg13_hv_pmos w=2u l=4u
XRSA vdd ssa vss rppd w=0.5u l=308u
XMSB fb vgp ssb vdd sg13_hv_pmos w=2u l=4u
XRSB vdd ssb vss rppd w=0.5u l=308u
XMSC fc vgp ssc vdd sg13_hv_pmos w=2u l=4u
XRSC vdd ssc vss rppd w=0.5u l=308u

* PTAT AMPLIFIER
* Loads are half-size copies of the core sources, so the output rests at the core gate voltage
XMNP1 op fb tp vss sg13_hv_nmos w=4u l=2u ; 1.25 uA each, near weak inversion for gm
XMNP2 vgp fa tp vss sg13_hv_nmos w=4u l=2u
XMLP1 op op slp1 vdd sg13_hv_pmos w=2u l=4u
XRLP1 vdd slp1 vss rppd w=0.5u l=308u
XMLP2 vgp op slp2 vdd sg13_hv_pmos w=2u l=4u
XRLP2 vdd slp2 vss rppd w=0.5u l=308u
XMTP tp vnp stp vss sg13_hv_nmos w=4u l=4u ; unit sink copy, I_P/2
XRTP stp vss vss rppd w=1u l=308u
XCP vgp vdd cap_cmim w=20u l=20u ; 0.6 pF to vdd, with the gates the dominant pole, holds vgp at vdd on a ramp

* CTAT AMPLIFIER
XMNC1 oc fc tc vss sg13_hv_nmos w=4u l=2u
XMNC2 vgc fa tc vss sg13_hv_nmos w=4u l=2u
XMLC1 oc oc slc1 vdd sg13_hv_pmos w=2u l=4u
XRLC1 vdd slc1 vss rppd w=0.5u l=308u
XMLC2 vgc oc slc2 vdd sg13_hv_pmos w=2u l=4u
XRLC2 vdd slc2 vss rppd w=0.5u l=308u
XMTC tc vnp stc vss sg13_hv_nmos w=4u l=4u
XRTC stc vss vss rppd w=1u l=308u
XCC vgc vdd cap_cmim w=40u l=40u ; 2.4 pF, R2 gives this loop about ten times the gain of the PTAT loop

* START-UP
* With no current in the sink reference, s is pulled high and XMST pulls the PTAT gates low.
* Once vnp rises XMSS takes s to vss, leaving the 0.1 uA of the pull-up as the only cost.
XMSU s vss vdd vdd sg13_hv_pmos w=0.5u l=400u ; always on, 0.1 uA
XMSS s vnp vss vss sg13_hv_nmos w=1u l=4u ; undegenerated, beats the pull-up well below full current
XMST vgp s vss vss sg13_hv_nmos w=0.5u l=8u ; about 2 uA, so the core comes up at a pace the step control follows
* On a supply ramp XMSU's channel charge pulls s below vss and holds the start-up off until the
* ramp ends. XCS lifts s with vdd instead, 0.8 uA on a 2 us ramp.
XCS s vdd cap_cmim w=18.3u l=18.3u ; 0.5 pF

* SINK REFERENCES
* Cascoded diodes, so that their lower devices sit at the outputs' drain voltage
XMDP vnp vgp sdp vdd sg13_hv_pmos w=4u l=4u
XRDP vdd sdp vss rppd w=1u l=308u
XMKP vnp vcn kp vss sg13_hv_nmos w=4u l=1u
XMNP kp vnp snp vss sg13_hv_nmos w=4u l=4u
XRNP snp vss vss rppd w=1u l=308u
XMDC vnc vgc sdc vdd sg13_hv_pmos w=4u l=4u
XRDC vdd sdc vss rppd w=1u l=308u
XMKC vnc vcn kc vss sg13_hv_nmos w=4u l=1u
XMNC kc vnc snc vss sg13_hv_nmos w=4u l=4u
XRNC snc vss vss rppd w=1u l=308u

* Cascode bias, one degeneration drop plus a weak diode at 1.25 uA; leaves about 0.3 V
* across the lower sink devices
XMDK vcn vgp sdk vdd sg13_hv_pmos w=2u l=4u
XRDK vdd sdk vss rppd w=0.5u l=308u
XMBK vcn vcn sbk vss sg13_hv_nmos w=1u l=8u
XRBK sbk vss vss rppd w=0.5u l=308u

* SINK OUTPUTS
* Unit per 2.5 uA: 4u/4u over 80 kOhm (0.2 V), cascoded, flat within 0.1% from 1.0 to 2.5 V
* I_P and I_C into integrator 1
XMKip ip_int vcn kip vss sg13_hv_nmos w=8u l=1u ng=2
XMNip kip vnp sip vss sg13_hv_nmos w=8u l=4u ng=2
XRNip sip vss vss rppd w=2u l=308u
XMKic ic_int vcn kic vss sg13_hv_nmos w=8u l=1u ng=2
XMNic kic vnc sic vss sg13_hv_nmos w=8u l=4u ng=2
XRNic sic vss vss rppd w=2u l=308u

* I_ref tails of both DACs, each an I_P copy plus an I_C copy
XMKd1 iref_d1 vcn kd1 vss sg13_hv_nmos w=16u l=1u ng=4
XMNd1p kd1 vnp sd1p vss sg13_hv_nmos w=8u l=4u ng=2
XRNd1p sd1p vss vss rppd w=2u l=308u
XMNd1c kd1 vnc sd1c vss sg13_hv_nmos w=8u l=4u ng=2
XRNd1c sd1c vss vss rppd w=2u l=308u
XMKd2 iref_d2 vcn kd2 vss sg13_hv_nmos w=16u l=1u ng=4
XMNd2p kd2 vnp sd2p vss sg13_hv_nmos w=8u l=4u ng=2
XRNd2p sd2p vss vss rppd w=2u l=308u
XMNd2c kd2 vnc sd2c vss sg13_hv_nmos w=8u l=4u ng=2
XRNd2c sd2c vss vss rppd w=2u l=308u

* 0.3 I_ref for the comparator's DAC copy, the d weight for a sample near mid-clock
XMKdc iref_dc vcn kdc vss sg13_hv_nmos w=4.8u l=1u
XMNdcp kdc vnp sdcp vss sg13_hv_nmos w=2.4u l=4u
XRNdcp sdcp vss vss rppd w=0.6u l=308u
XMNdcc kdc vnc sdcc vss sg13_hv_nmos w=2.4u l=4u
XRNdcc sdcc vss vss rppd w=0.6u l=308u

* I_ref/2 for the replica
XMKri iref_ri vcn kri vss sg13_hv_nmos w=8u l=1u ng=2
XMNrip kri vnp srip vss sg13_hv_nmos w=4u l=4u
XRNrip srip vss vss rppd w=1u l=308u
XMNric kri vnc sric vss sg13_hv_nmos w=4u l=4u
XRNric sric vss vss rppd w=1u l=308u
XMKrc iref_rc vcn krc vss sg13_hv_nmos w=8u l=1u ng=2
XMNrcp krc vnp srcp vss sg13_hv_nmos w=4u l=4u
XRNrcp srcp vss vss rppd w=1u l=308u
XMNrcc krc vnc srcc vss sg13_hv_nmos w=4u l=4u
XRNrcc srcc vss vss rppd w=1u l=308u

* QUAD CELL BIAS LAW
* Flat gm needs a unit bias that rises about as T^0.55 below 27 C and as T^0.95 above, which no
* sum of I_P and I_C gives. Two clipped differences bend the PTAT term: each NMOS diode between vq
* and its node passes the sink's excess over the source and nothing when the source wins.
XMLA vq vcn kla vss sg13_hv_nmos w=4u l=1u
XMNLA kla vnp sla vss sg13_hv_nmos w=3.79u l=4u     ; 0.473 I_P
XRNLA sla vss vss rppd w=1u l=325u

XMKW1 h1 vcn kw1 vss sg13_hv_nmos w=1u l=1u
XMNW1 kw1 vnc sw1 vss sg13_hv_nmos w=1.18u l=4u     ; 0.148 I_C
XRNW1 sw1 vss vss rppd w=0.5u l=520u
XMPW1 h1 vgp spw1 vdd sg13_hv_pmos w=0.89u l=4u     ; 0.116 I_P; a PMOS this narrow gives about 5 % over its ratio
XRPW1 vdd spw1 vss rppd w=0.5u l=692u
XMDW1 vq vq h1 vss sg13_hv_nmos w=2u l=1u      ; conducts below about 90 C

XMKW2 h2 vcn kw2 vss sg13_hv_nmos w=1u l=1u
XMNW2 kw2 vnp sw2 vss sg13_hv_nmos w=0.84u l=4u     ; 0.105 I_P
XRNW2 sw2 vss vss rppd w=0.5u l=732u
XMPW2 h2 vgc spw2 vdd sg13_hv_pmos w=0.70u l=4u     ; 0.091 I_C, sized as XMPW1
XRPW2 vdd spw2 vss rppd w=0.5u l=886u
XMDW2 vq vq h2 vss sg13_hv_nmos w=2u l=1u      ; conducts above about 15 C

* Law diode and unit copies, 2.66 uA at 27 C with 0.2 V in rppd
XMLD vq vq sld vdd sg13_hv_pmos w=4u l=4u
XRLD vdd sld vss rppd w=1u l=290u
XMQ0 ibq0 vq sq0 vdd sg13_hv_pmos w=4u l=4u
XRQ0 vdd sq0 vss rppd w=1u l=290u
XMQ1 ibq1 vq sq1 vdd sg13_hv_pmos w=4u l=4u
XRQ1 vdd sq1 vss rppd w=1u l=290u
XMQ2 ibq2 vq sq2 vdd sg13_hv_pmos w=4u l=4u
XRQ2 vdd sq2 vss rppd w=1u l=290u
XMQ3 ibq3 vq sq3 vdd sg13_hv_pmos w=4u l=4u
XRQ3 vdd sq3 vss rppd w=1u l=290u
XMQ4 ibq4 vq sq4 vdd sg13_hv_pmos w=4u l=4u
XRQ4 vdd sq4 vss rppd w=1u l=290u
XMQ5 ibq5 vq sq5 vdd sg13_hv_pmos w=4u l=4u
XRQ5 vdd sq5 vss rppd w=1u l=290u
XMQ6 ibq6 vq sq6 vdd sg13_hv_pmos w=4u l=4u
XRQ6 vdd sq6 vss rppd w=1u l=290u
XMQ7 ibq7 vq sq7 vdd sg13_hv_pmos w=4u l=4u
XRQ7 vdd sq7 vss rppd w=1u l=290u
XMQ8 ibq8 vq sq8 vdd sg13_hv_pmos w=4u l=4u
XRQ8 vdd sq8 vss rppd w=1u l=290u
XMQ9 ibq9 vq sq9 vdd sg13_hv_pmos w=4u l=4u
XRQ9 vdd sq9 vss rppd w=1u l=290u
XMQ10 ibq10 vq sq10 vdd sg13_hv_pmos w=4u l=4u
XRQ10 vdd sq10 vss rppd w=1u l=290u
XMQ11 ibq11 vq sq11 vdd sg13_hv_pmos w=4u l=4u
XRQ11 vdd sq11 vss rppd w=1u l=290u
XMQ12 ibq12 vq sq12 vdd sg13_hv_pmos w=4u l=4u
XRQ12 vdd sq12 vss rppd w=1u l=290u

* I_P for the CMFB amplifiers, the comparator and the switch drivers
XMBint1 ib_int1 vgp sbint1 vdd sg13_hv_pmos w=8u l=4u ng=2
XRBint1 vdd sbint1 vss rppd w=2u l=308u
XMBint2 ib_int2 vgp sbint2 vdd sg13_hv_pmos w=8u l=4u ng=2
XRBint2 vdd sbint2 vss rppd w=2u l=308u
XMBrint ib_rint vgp sbrint vdd sg13_hv_pmos w=8u l=4u ng=2
XRBrint vdd sbrint vss rppd w=2u l=308u
XMBcmp ib_cmp vgp sbcmp vdd sg13_hv_pmos w=8u l=4u ng=2
XRBcmp vdd sbcmp vss rppd w=2u l=308u
XMBsw ib_sw vgp sbsw vdd sg13_hv_pmos w=8u l=4u ng=2
XRBsw vdd sbsw vss rppd w=2u l=308u

.ends rontemp_frontend
