* LOADS OF THE FRONT END
* Sinks work into PMOS-sourced nodes near 1.5 V, as the integrators' common-mode
* sources and the DAC pairs hold them; bias outputs feed the receiving cells' NMOS diodes.
.subckt frontend_loads vdd vss ip_int ic_int iref_d1 iref_d2 iref_dc iref_ri iref_rc
+ ibq0 ibq1 ibq2 ibq3 ibq4 ibq5 ibq6 ibq7 ibq8 ibq9 ibq10 ibq11 ibq12
+ ib_int1 ib_int2 ib_rint ib_cmp ib_sw

* Sourced nodes, 0.2 V in rppd and a PMOS diode per 5 uA (1.3 to 1.9 V over the corners)
XMip ip_int ip_int sip vdd sg13_hv_pmos w=3u l=4u
XRip vdd sip vss rppd w=1u l=154u
XMic ic_int ic_int sic vdd sg13_hv_pmos w=3u l=4u
XRic vdd sic vss rppd w=1u l=154u
XMd1 iref_d1 iref_d1 sd1 vdd sg13_hv_pmos w=6u l=4u ng=2
XRd1 vdd sd1 vss rppd w=2u l=154u
XMd2 iref_d2 iref_d2 sd2 vdd sg13_hv_pmos w=6u l=4u ng=2
XRd2 vdd sd2 vss rppd w=2u l=154u
XMdc iref_dc iref_dc sdc vdd sg13_hv_pmos w=1.8u l=4u
XRdc vdd sdc vss rppd w=0.6u l=154u
XMri iref_ri iref_ri sri vdd sg13_hv_pmos w=3u l=4u
XRri vdd sri vss rppd w=1u l=154u
XMrc iref_rc iref_rc src vdd sg13_hv_pmos w=3u l=4u
XRrc vdd src vss rppd w=1u l=154u

* Quad cell bias diodes, 2.5 uA each
XMq0 ibq0 ibq0 vss vss sg13_hv_nmos w=4u l=2u
XMq1 ibq1 ibq1 vss vss sg13_hv_nmos w=4u l=2u
XMq2 ibq2 ibq2 vss vss sg13_hv_nmos w=4u l=2u
XMq3 ibq3 ibq3 vss vss sg13_hv_nmos w=4u l=2u
XMq4 ibq4 ibq4 vss vss sg13_hv_nmos w=4u l=2u
XMq5 ibq5 ibq5 vss vss sg13_hv_nmos w=4u l=2u
XMq6 ibq6 ibq6 vss vss sg13_hv_nmos w=4u l=2u
XMq7 ibq7 ibq7 vss vss sg13_hv_nmos w=4u l=2u
XMq8 ibq8 ibq8 vss vss sg13_hv_nmos w=4u l=2u
XMq9 ibq9 ibq9 vss vss sg13_hv_nmos w=4u l=2u
XMq10 ibq10 ibq10 vss vss sg13_hv_nmos w=4u l=2u
XMq11 ibq11 ibq11 vss vss sg13_hv_nmos w=4u l=2u
XMq12 ibq12 ibq12 vss vss sg13_hv_nmos w=4u l=2u

* CMFB, comparator and driver bias diodes, 5 uA each
XMint1 ib_int1 ib_int1 vss vss sg13_hv_nmos w=8u l=2u ng=2
XMint2 ib_int2 ib_int2 vss vss sg13_hv_nmos w=8u l=2u ng=2
XMrint ib_rint ib_rint vss vss sg13_hv_nmos w=8u l=2u ng=2
XMcmp ib_cmp ib_cmp vss vss sg13_hv_nmos w=8u l=2u ng=2
XMsw ib_sw ib_sw vss vss sg13_hv_nmos w=8u l=2u ng=2

* Wire loads, 50 fF for nets that cross to another block, 30 fF for short bias runs
Cip ip_int vss 50f
Cic ic_int vss 50f
Cd1 iref_d1 vss 50f
Cd2 iref_d2 vss 50f
Cdc iref_dc vss 50f
Cri iref_ri vss 50f
Crc iref_rc vss 50f
Cq0 ibq0 vss 30f
Cq1 ibq1 vss 30f
Cq2 ibq2 vss 30f
Cq3 ibq3 vss 30f
Cq4 ibq4 vss 30f
Cq5 ibq5 vss 30f
Cq6 ibq6 vss 30f
Cq7 ibq7 vss 50f
Cq8 ibq8 vss 50f
Cq9 ibq9 vss 50f
Cq10 ibq10 vss 50f
Cq11 ibq11 vss 30f
Cq12 ibq12 vss 30f
Cint1 ib_int1 vss 50f
Cint2 ib_int2 vss 50f
Crint ib_rint vss 50f
Ccmp ib_cmp vss 50f
Csw ib_sw vss 50f
.ends frontend_loads
